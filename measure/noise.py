"""Input-referred noise of the clocked branch, estimated from parked-state .noise.

In RF mode the Gm's noise that lands at the IF is its noise near the RF, so the Gm side (gm and
bias) is taken from a .noise at 705 MHz at the TIA inputs and referred through the parked gain from
the pins to that node. The TIA side (quad switches, OTA, CMFB, feedback) adds its noise at the IF
itself, so it is taken from a .noise at the IF output and referred through the RF path's gain, which
is 2/pi times the parked passband gain. The Gm's white noise is folded from every odd LO harmonic
by the square-wave mixer: with the signal converted at 2/pi, that is a factor pi/2 on the Gm side.

While the LO runs, the TIA inputs see the quad's switching admittance (r_o, C_RF swapped at every
edge, the overlap) in place of the parked path through Cc, and the OTA's noise gain follows it. The
IF-side .noise is therefore run with a noiseless equivalent across the TIA inputs: the switching
admittance measured on the quad at the LO rate, less the parked admittance that the circuit still has.
"""

import math
import re

import numpy as np

from .wrdata import MeasureError, waveform

GM_SIDE = ("xgm", "xbias")
TIA_SIDE = ("xquad", "xtia")


def parse(text):
    """name -> value for the 'name = value' lines of an ngspice print."""
    values = {}
    for line in text.splitlines():
        if " = " not in line:
            continue
        name, _, value = line.rpartition(" = ")
        try:
            values[name.strip()] = float(value)
        except ValueError:
            raise MeasureError(f"unreadable value in line: {line.strip()}") from None
    return values


def device_totals(values):
    """The per-device totals among the onoise_ entries: those that are not a sub-part of another."""
    names = [n for n in values if n.startswith("onoise_") and n != "onoise_spectrum"]
    totals = {}
    for name in names:
        part = any(name != other and (name.startswith(other + "_") or name.startswith(other + " "))
                   for other in names)
        if not part:
            totals[name[len("onoise_"):]] = values[name]
    return totals


def block_of(device, branch):
    parts = re.split(r"[.]", device)
    # the reference is shared by both branches and feeds the Gm tails
    if "xbias" in parts:
        return "gm"
    if branch not in parts:
        return "other"
    for part in parts[parts.index(branch) + 1:]:
        if part in GM_SIDE:
            return "gm"
        if part in TIA_SIDE:
            return "tia"
    return "other"


def groups(values, branch="xi"):
    """Output noise density of each group (gm, tia, other), checked against the record's total."""
    if "onoise_spectrum" not in values:
        raise MeasureError("no onoise_spectrum in the noise record")
    totals = device_totals(values)
    if not totals:
        raise MeasureError("the noise record lists no device contributions")
    power = {"gm": 0.0, "tia": 0.0, "other": 0.0}
    for device, density in totals.items():
        power[block_of(device, branch)] += density ** 2
    total = values["onoise_spectrum"] ** 2
    listed = sum(power.values())
    if abs(listed - total) > 0.02 * total:
        raise MeasureError(f"device contributions sum to {math.sqrt(listed):.4g}, not {math.sqrt(total):.4g}")
    return {name: math.sqrt(p) for name, p in power.items()}


def estimate(values_if, values_rf, h_if, h_rf):
    """Return (vn in V/rtHz, Gm-side share, TIA-side share), both input-referred in RF mode."""
    if h_if <= 0 or h_rf <= 0:
        raise MeasureError("gains must be positive")
    at_if = groups(values_if)
    at_rf = groups(values_rf)
    gm_side = math.pi / 2 * at_rf["gm"] / h_rf
    tia_side = math.hypot(at_if["tia"], at_if["other"]) / (2 / math.pi * h_if)
    return math.hypot(gm_side, tia_side), gm_side, tia_side


def phasor(time, value, freq, start, stop):
    """Complex amplitude of the freq component over [start, stop], by trapezoid Fourier integral.

    The window must hold whole periods; value(t) = |p| cos(w t + arg p) + others.
    """
    time, value = waveform(time, value)
    if freq <= 0 or stop <= start:
        raise MeasureError("empty window or non-positive frequency")
    periods = (stop - start) * freq
    if periods < 0.999 or abs(periods - round(periods)) > 1e-3:
        raise MeasureError(f"window holds {periods:.4g} periods, not a whole number")
    if time[0] > start + 1e-15 or time[-1] < stop - 1e-15:
        raise MeasureError("the record does not cover the window")
    keep = (time >= start) & (time <= stop)
    t, v = time[keep], value[keep]
    if len(t) < 16:
        raise MeasureError("too few samples in the window")
    if np.max(np.diff(t)) * freq > 0.02:
        raise MeasureError("samples too sparse for the frequency")
    w = 2 * np.pi * freq
    return 2 / (stop - start) * complex(np.trapezoid(v * np.exp(-1j * w * t), t))


def admittance(time, voltage, current, freq, start, stop):
    """Admittance current/voltage at freq, from a drive and the current it causes."""
    v = phasor(time, voltage, freq, start, stop)
    if abs(v) < 1e-9:
        raise MeasureError("no drive at the frequency")
    return phasor(time, current, freq, start, stop) / v


def equivalent(y_switching, y_parked):
    """Admittance to add to the parked circuit so that it shows the switching one; its conductance must be positive."""
    y = complex(y_switching) - complex(y_parked)
    if not y.real > 0:
        raise MeasureError(f"switching conductance {complex(y_switching).real:.4g} S is not above the parked "
                           f"{complex(y_parked).real:.4g} S")
    return y


def noise_gain(v_out, v_in, v_far):
    """Closed-loop gain from a voltage in series with the OTA input to its output.

    From one run with a voltage probe in series between the OTA output (v_out) and the feedback
    side (v_far), v_in being the OTA's differential input: A = v_out/v_in, beta = -v_in/v_far,
    and the gain is |A/(1 + A beta)|.
    """
    v_out, v_in, v_far = complex(v_out), complex(v_in), complex(v_far)
    if abs(v_in) == 0 or abs(v_far) == 0:
        raise MeasureError("the probe run left the OTA input or the feedback side at zero")
    a = v_out / v_in
    beta = -v_in / v_far
    loop = 1 + a * beta
    if abs(loop) < 1e-12:
        raise MeasureError("the probe run is degenerate")
    return abs(a / loop)
