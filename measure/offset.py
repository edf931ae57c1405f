"""IF offset with the LO running, traced to its causes: the OTA's own offset times the DC noise gain that the
running quad gives it, and what the switches and the RF pins add."""

import math

import numpy as np

from . import branch, tones
from .wrdata import MeasureError, waveform

F_LO = branch.F_LO
TONES = [branch.F_IF, branch.F_LO, branch.F_RF, 2 * branch.F_LO]


def if_offset_mv(data):
    """The mismatch bench's figure: mean differential IF output over its window, tones taken out, in mV."""
    return branch.if_offset_mv(data)


def drift_mv(data):
    """How far the offset moves across the bench's window, in mV: the slope of a line fitted with the mean and
    the tones, times the window. Near zero when the offset has settled before the window opens."""
    t = _column(data, "time")
    out = _column(data, "v(ifp)") - _column(data, "v(ifn)")
    t, out = waveform(t, out)
    stop = t[-1]
    start = stop - branch.WINDOW
    keep = t >= start
    if t[0] > start or keep.sum() < 4 * len(TONES) + 3:
        raise MeasureError("the record is shorter than the window")
    tk, vk = t[keep], out[keep]
    centred = (tk - 0.5 * (start + stop)) / branch.WINDOW
    columns = [np.ones_like(tk), centred]
    for f in TONES:
        columns += [np.cos(2 * np.pi * f * tk), np.sin(2 * np.pi * f * tk)]
    coef, *_ = np.linalg.lstsq(np.stack(columns, axis=1), vk, rcond=None)
    return 1e3 * float(coef[1])


def lo_leak_mv(data):
    """Amplitude of the LO fundamental at the RF pins over the window, differential and common mode, in mV."""
    t = _column(data, "time")
    rfp, rfn = _column(data, "v(rfp)"), _column(data, "v(rfn)")
    start, stop = t[-1] - branch.WINDOW, t[-1]
    dm = tones.fit(t, rfp - rfn, TONES, start, stop)[1][0]
    cm = tones.fit(t, 0.5 * (rfp + rfn), TONES, start, stop)[1][0]
    return 1e3 * dm, 1e3 * cm


def noise_gain(offset_mv, stepped_mv, step_mv):
    """DC noise gain from the OTA input to the IF: the offset's move over the series step that moved it."""
    values = [offset_mv, stepped_mv, step_mv]
    if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
        raise MeasureError("noise gain needs three finite numbers")
    if step_mv == 0:
        raise MeasureError("noise gain needs a step that is not zero")
    return (stepped_mv - offset_mv) / step_mv


def split(running_mv, ota_os_mv, gain, held_mv=None, quiet_mv=None):
    """The running offset split by cause, in mV.

    ota: the OTA's own input offset times the running DC noise gain.
    switches: what is left with the RF pins held and no RF (charge injection, clock feedthrough, drivers).
    pins: what holding the pins and removing the RF takes away (LO leakage self-mixed in the Gm, the RF tone).
    Of pins, lo: the part that removing the RF alone leaves (quiet less held); rf: the rest.
    rest: running less the OTA's share when no held run separates it.
    """
    values = [running_mv, ota_os_mv, gain] + [v for v in (held_mv, quiet_mv) if v is not None]
    if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
        raise MeasureError("the split needs finite numbers")
    if quiet_mv is not None and held_mv is None:
        raise MeasureError("the quiet run splits the pins' share only beside the held run")
    ota = ota_os_mv * gain
    parts = {"ota": ota, "rest": running_mv - ota}
    if held_mv is not None:
        parts["switches"] = held_mv - ota
        parts["pins"] = running_mv - held_mv
    if quiet_mv is not None:
        parts["lo"] = quiet_mv - held_mv
        parts["rf"] = running_mv - quiet_mv
    return parts


def _column(data, name):
    if name not in data:
        raise MeasureError(f"the record has no column {name}")
    return data[name]


def group_share(offset_mv, scaled_mv, factor=4.0):
    """A device group's share of an offset, from a run with that group's W and L both times factor: the same
    deviates, 1/factor of the mismatch, so the offset moves by (1 - 1/factor) of the share."""
    values = [offset_mv, scaled_mv, factor]
    if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
        raise MeasureError("a group's share needs finite numbers")
    if factor <= 1:
        raise MeasureError("the group must be scaled up to shed its mismatch")
    return (offset_mv - scaled_mv) / (1 - 1 / factor)


def statistics(values):
    """(mean, sigma, mean - 3 sigma, mean + 3 sigma) of the samples; sigma with n - 1, as the spread rows."""
    values = list(values)
    if len(values) < 2:
        raise MeasureError("statistics need at least two samples")
    if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
        raise MeasureError("statistics need finite numbers")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))
    return mean, sigma, mean - 3 * sigma, mean + 3 * sigma


def explained(total, part):
    """Share of the sample-to-sample variance of total that part carries: 1 - var(total - part) / var(total)."""
    total, part = list(total), list(part)
    if len(total) != len(part) or len(total) < 2:
        raise MeasureError("explained needs two equal lists of at least two samples")
    rest = [t - p for t, p in zip(total, part)]
    spread = statistics(total)[1]
    if spread == 0:
        raise MeasureError("the total does not vary")
    return 1 - (statistics(rest)[1] / spread) ** 2


def windows_mv(data, first):
    """The bench's figure over each whole 200 ns window from first to the record's end, in mV: how the offset
    settles over a run longer than the bench's."""
    t = _column(data, "time")
    out = _column(data, "v(ifp)") - _column(data, "v(ifn)")
    count = int((t[-1] - first) / branch.WINDOW + 1e-3)     # a window short by a sample step is whole
    if count < 1 or first < t[0]:
        raise MeasureError("the record holds no whole window after its start")
    return [1e3 * tones.level(t, out, TONES, first + k * branch.WINDOW, first + (k + 1) * branch.WINDOW)
            for k in range(count)]


def fit_line(x, y):
    """Least-squares (slope, intercept) of y against x over the samples."""
    x, y = list(x), list(y)
    if len(x) != len(y) or len(x) < 2:
        raise MeasureError("a line needs two equal lists of at least two samples")
    if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in x + y):
        raise MeasureError("a line needs finite numbers")
    mx, my = sum(x) / len(x), sum(y) / len(y)
    sxx = sum((a - mx) ** 2 for a in x)
    if sxx == 0:
        raise MeasureError("x does not vary")
    slope = sum((a - mx) * (b - my) for a, b in zip(x, y)) / sxx
    return slope, my - slope * mx
