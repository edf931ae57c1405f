"""Branch-level figures: conversion gain from RF-mode transients, test-mode gain, power."""

import math

import numpy as np

from . import tones
from .wrdata import MeasureError, read

F_LO = 700e6
F_RF = 705e6
F_IF = 5e6
WINDOW = 200e-9          # one IF period, 140 LO and 141 RF periods
# The sign-off benches' RF transients: 60 ns to settle, then 50 ns, a quarter of an IF period, fitted with
# every tone named (docs/records/window.md holds the check against the whole period)
SETTLE = 60e-9
SHORT_WINDOW = 50e-9
CODES = ("00", "01", "10", "11")
GM_NOMINAL = {"0": 3.2e-3, "1": 12.8e-3}
R_NOMINAL = {"0": 1e3, "1": 2e3}


def ideal_vcg_db(code):
    """(2/pi) Gm R_TIA of the gain plan, in dB."""
    return 20 * math.log10(2 / math.pi * GM_NOMINAL[code[0]] * R_NOMINAL[code[1]])


def vcg_db(data, f_lo=F_LO, f_rf=F_RF, window=WINDOW):
    """IF amplitude over RF amplitude, both differential at the pins, over the last window.

    The LO's leak to the pins is fitted with the RF: a window shorter than their beat does not part them.
    """
    t = data["time"]
    start, stop = _window(data, window)
    f_if = f_rf - f_lo
    rf = data["v(rfp)"] - data["v(rfn)"]
    out = data["v(ifp)"] - data["v(ifn)"]
    a_rf = tones.fit(t, rf, [f_rf, f_lo, f_if], start, stop, whole_periods=False)[0][0]
    a_if = tones.fit(t, out, [f_if, f_lo, f_rf, 2 * f_lo], start, stop, whole_periods=False)[0][0]
    if a_rf <= 0:
        raise MeasureError("no RF tone at the input pins")
    return 20 * math.log10(a_if / a_rf)


def _window(data, window):
    """The last window of the record; a record shorter than the window fails."""
    t = data["time"]
    stop = t[-1]
    if window <= 0 or stop - t[0] < window * (1 - 1e-3):
        raise MeasureError(f"the record spans {stop - t[0]:.3g} s, less than the {window:.3g} s window")
    return stop - window, stop


def _column(data, name):
    if name not in data:
        raise MeasureError(f"the record has no column {name}")
    return data[name]


def if_offset_mv(data, window=WINDOW, positive="v(ifp)", negative="v(ifn)"):
    """Mean differential IF output over the last window, the tones at the IF and LO taken out, in mV."""
    start, stop = _window(data, window)
    out = _column(data, positive) - _column(data, negative)
    return 1e3 * tones.level(data["time"], out, [F_IF, F_LO, F_RF, 2 * F_LO], start, stop, whole_periods=False)


def output_cm_mv(data, vcm="v(xiq.xcore.vcm)", window=WINDOW):
    """Mean IF output common mode less the VCM line over the last window, in mV."""
    start, stop = _window(data, window)
    cm = 0.5 * (_column(data, "v(ifp)") + _column(data, "v(ifn)")) - _column(data, vcm)
    return 1e3 * tones.level(data["time"], cm, [F_IF, F_LO, F_RF, 2 * F_LO], start, stop, whole_periods=False)


def iq_balance(data, window=WINDOW):
    """I over Q at the IF with both branches converting: (gain in dB, phase of I less Q in degrees).

    The phase is folded into [0, 180]: with the Q LO a quarter period late it reads 90.
    """
    start, stop = _window(data, window)
    t = data["time"]
    tones_if = [F_IF, F_LO, F_RF, 2 * F_LO]
    i_out = _column(data, "v(ifp)") - _column(data, "v(ifn)")
    q_out = _column(data, "v(ifqp)") - _column(data, "v(ifqn)")
    a_i, p_i = tones.fit(t, i_out, tones_if, start, stop, whole_periods=False)[0]
    a_q, p_q = tones.fit(t, q_out, tones_if, start, stop, whole_periods=False)[0]
    if min(a_i, a_q) <= 1e-6 * max(a_i, a_q, 1e-30):
        raise MeasureError("no IF tone at the I or the Q output")
    phase = abs(math.degrees(math.remainder(p_i - p_q, 2 * math.pi)))
    return 20 * math.log10(a_i / a_q), phase


def mean_power_mw(data, column, volts, window=WINDOW):
    t = data["time"]
    start, _ = _window(data, window)
    keep = t >= start
    current = -np.trapezoid(data[column][keep], t[keep]) / (t[keep][-1] - t[keep][0])
    return current * volts * 1e3


def test_steps(data, settle_window=400e-9, min_state=20e-9):
    """Split a test-mode record at its control edges; return (code, psel, gain) per step.

    Each step is measured over the last settle_window seconds before the next edge.
    """
    t = data["time"]
    levels = {}
    for pin in ("g1", "g0", "psel", "park"):
        wave = data[f"v({pin})"]
        levels[pin] = wave > 0.5 * np.max(np.abs(wave)) if np.max(np.abs(wave)) > 0.1 else np.zeros_like(t, bool)
    if not np.all(levels["park"][t > 10e-9]):
        raise MeasureError("PARK is not held high through the test-mode record")
    state = np.stack([levels["g1"], levels["g0"], levels["psel"]], axis=1).astype(int)
    # control edges that land together (G0 and PSEL at one step) cross mid-rail a few ps apart:
    # a state that lasts under min_state is part of the edge, not a step
    change = [0] + [int(k) + 1 for k in np.nonzero(np.any(np.diff(state, axis=0) != 0, axis=1))[0]]
    bounds = [0]
    for first, nxt in zip(change, change[1:] + [len(t)]):
        if first == 0:
            continue
        if t[min(nxt, len(t) - 1)] - t[first] >= min_state:
            bounds.append(first)
    bounds.append(len(t))
    steps = []
    for first, last in zip(bounds[:-1], bounds[1:]):
        stop = t[last - 1]
        start = stop - settle_window
        if start < t[first]:
            raise MeasureError(f"a test step at {t[first]:.3g} s is shorter than its measuring window")
        g1, g0, psel = state[int(np.searchsorted(t, start))]
        rf = data["v(rfp)"] - data["v(rfn)"]
        out = data["v(ifp)"] - data["v(ifn)"]
        a_in = tones.fit(t, rf, [F_IF], start, stop)[0][0]
        a_out, _ = tones.fit(t, out, [F_IF], start, stop)[0]
        steps.append((f"{g1}{g0}", int(psel), a_out / a_in))
    return steps


TEST_ORDER = [(code, psel) for code in CODES for psel in (0, 1)]


def parked_steps(records, f_if=F_IF):
    """Test-mode steps from parked .ac records: {(code, psel): data with hr, hi} to (code, psel, gain).

    The gain is |IF over the pins| at the IF, what the tester's tone reads in that step.
    """
    steps = []
    for code, psel in TEST_ORDER:
        if (code, psel) not in records:
            raise MeasureError(f"no parked record of code {code} in PSEL {psel}")
        data = records[(code, psel)]
        found = np.nonzero(np.abs(data["frequency"] - f_if) <= 1e-6 * f_if)[0]
        if len(found) != 1:
            raise MeasureError(f"parked record of code {code}, PSEL {psel}: no single point at {f_if:g} Hz")
        row = int(found[0])
        gain = abs(complex(data["hr"][row], data["hi"][row]))
        if not gain > 0:
            raise MeasureError(f"parked record of code {code}, PSEL {psel}: no gain")
        steps.append((code, psel, gain))
    return steps




def within_run(data, column="v(tbusy)"):
    """Raise unless the sequencer's busy flag stays high through the whole test-mode record."""
    wave = data[column]
    top = np.max(np.abs(wave))
    if top < 0.1 or not np.all(wave > 0.5 * top):
        raise MeasureError("the test-mode record reaches outside the sequencer's run (busy low)")


def in_order(steps):
    """Raise unless the steps are the sequencer's eight: 00, 01, 10, 11, each in PSEL 0 then 1."""
    found = [(code, psel) for code, psel, _ in steps]
    if found != TEST_ORDER:
        raise MeasureError(f"test-mode steps {found} are not the sequence {TEST_ORDER}")


def prediction_db(steps):
    """Per code, (2/pi) times the test-mode gain averaged over both PSEL states, in dB."""
    found = {}
    for code, psel, gain in steps:
        found.setdefault(code, {})[psel] = gain
    result = {}
    for code in CODES:
        if set(found.get(code, {})) != {0, 1}:
            raise MeasureError(f"test-mode record lacks code {code} in both PSEL states")
        mean = 0.5 * (found[code][0] + found[code][1])
        result[code] = 20 * math.log10(2 / math.pi * mean)
    return result


def load(path, names):
    return read(path, names)


def _at(data, frequency, names, path_label):
    found = np.nonzero(np.abs(data["frequency"] - frequency) <= 1e-6 * frequency)[0]
    if len(found) != 1:
        raise MeasureError(f"{path_label}: no single point at {frequency:g} Hz")
    row = int(found[0])
    return [data[f"{name}r"][row] + 1j * data[f"{name}i"][row] for name in names]


def loss_split(drive, probe, f_if=F_IF, f_rf=F_RF):
    """Split the parked path into what RF mode and test mode share and what only the test mode loses.

    drive: parked .ac with the RF source on; h = IF over pins, t = TIA inputs over pins.
    probe: parked .ac with a test current at the TIA inputs; h = IF over that current, t = TIA inputs over it.
    g(f) = t_drive / t_probe is the current per volt that the Gm side delivers into the TIA inputs (its
    Norton current there). The shared gain is (2/pi) |g(f_rf)| |Z_T(f_if)|, with Z_T = h_probe; the
    test-only loss is |g(f_rf) / g(f_if)|: the coupling high-passes and the gate Miller at the IF.
    Returns (shared gain in dB, test-only loss in dB).
    """
    t_drive_if, = _at(drive, f_if, ["t"], "drive")
    t_drive_rf, = _at(drive, f_rf, ["t"], "drive")
    h_probe_if, t_probe_if = _at(probe, f_if, ["h", "t"], "probe")
    t_probe_rf, = _at(probe, f_rf, ["t"], "probe")
    if min(abs(t_probe_if), abs(t_probe_rf), abs(t_drive_if), abs(t_drive_rf), abs(h_probe_if)) <= 0:
        raise MeasureError("a parked response is zero")
    g_if = t_drive_if / t_probe_if
    g_rf = t_drive_rf / t_probe_rf
    shared = 20 * math.log10(2 / math.pi * abs(g_rf) * abs(h_probe_if))
    return shared, 20 * math.log10(abs(g_rf) / abs(g_if))
