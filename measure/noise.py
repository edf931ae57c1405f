"""Input-referred noise of the clocked branch, estimated from parked-state .noise.

Every device's output noise density is grouped by the block that holds it. The Gm side (gm and bias)
is referred through the parked gain at the noise frequency, since its noise shares the parked path's
Cc corner with the signal; the TIA side (quad switches, OTA, CMFB, feedback) is referred through the
parked passband gain, which is what the RF path gives it. Both then take pi/2: a square-wave mixer
folds the Gm's white noise from every odd LO harmonic, and converts the signal with 2/pi.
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
        parent = any(name != other and (name.startswith(other + "_") or name.startswith(other + " "))
                     for other in names)
        if not parent:
            totals[name[len("onoise_"):]] = values[name]
    return totals


def block_of(device, branch):
    parts = re.split(r"[.]", device)
    if branch not in parts:
        return "other"
    after = parts[parts.index(branch) + 1:]
    for part in after:
        if part in GM_SIDE:
            return "gm"
        if part in TIA_SIDE:
            return "tia"
    return "other"


def estimate(values, h_noise, h_pass, branch="xi"):
    """Return (vn in V/rtHz, dict of group output densities)."""
    if "onoise_spectrum" not in values:
        raise MeasureError("no onoise_spectrum in the noise record")
    if h_noise <= 0 or h_pass <= 0:
        raise MeasureError("parked gains must be positive")
    totals = device_totals(values)
    if not totals:
        raise MeasureError("the noise record lists no device contributions")
    groups = {"gm": 0.0, "tia": 0.0, "other": 0.0}
    for device, density in totals.items():
        groups[block_of(device, branch)] += density ** 2
    total = values["onoise_spectrum"] ** 2
    listed = sum(groups.values())
    if abs(listed - total) > 0.02 * total:
        raise MeasureError(f"device contributions sum to {math.sqrt(listed):.4g}, not {math.sqrt(total):.4g}")
    referred = groups["gm"] / h_noise ** 2 + (groups["tia"] + groups["other"]) / h_pass ** 2
    return math.pi / 2 * math.sqrt(referred), {k: math.sqrt(v) for k, v in groups.items()}
