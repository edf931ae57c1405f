"""Input-referred noise of the clocked branch, estimated from parked-state .noise.

In RF mode the Gm's noise that lands at the IF is its noise near the RF, so the Gm side (gm and
bias) is taken from a .noise at 705 MHz at the TIA inputs and referred through the parked gain from
the pins to that node. The TIA side (quad switches, OTA, CMFB, feedback) adds its noise at the IF
itself, so it is taken from a .noise at the IF output and referred through the RF path's gain, which
is 2/pi times the parked passband gain. The Gm's white noise is folded from every odd LO harmonic
by the square-wave mixer: with the signal converted at 2/pi, that is a factor pi/2 on the Gm side.
"""

import math
import re

from .wrdata import MeasureError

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
