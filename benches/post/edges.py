"""Switch-gate overlap at the LO crossings and gap at the PARK and PSEL edges, from the edges bench."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from measure import edges, noise  # noqa: E402
from measure.wrdata import MeasureError, read  # noqa: E402

GA, GB = "v(xiq.xcore.xi.xquad.ga)", "v(xiq.xcore.xi.xquad.gb)"
COLUMNS = ["time", GA, GB, "v(lop)", "v(lon)", "v(park)", "v(psel)"]
LO_HZ = 700e6
# the deck's schedule: four PARK edges and three PSEL edges
PARK_EDGES, PSEL_EDGES = 4, 3
# LO crossings count from 0.5 ns after PARK falls to half an LO period before it rises
SETTLE, LEAD = 0.5e-9, 0.5 / LO_HZ
# LO-only runs: figure name, record and LO frequency; VDDLO 10% above (lohi) or below (lolo) VDD
LO_RUNS = [
    ("overlap_2600_ps", "lo_2600.dat", 2.6e9),
    ("overlap_lohi_ps", "lo_700_lohi.dat", 700e6),
    ("overlap_lolo_ps", "lo_700_lolo.dat", 700e6),
    ("overlap_2600_lohi_ps", "lo_2600_lohi.dat", 2.6e9),
    ("overlap_2600_lolo_ps", "lo_2600_lolo.dat", 2.6e9),
]
LO_COLUMNS = ["time", GA, GB, "v(lop)", "v(lon)"]


def main(folder):
    vdd = float(os.environ["SIGNOFF_VDD"])
    level = noise.parse((folder / "threshold.txt").read_text())
    threshold = level["vt_gate_v"]
    if not 0.2 * vdd < threshold < 0.9 * vdd:
        raise MeasureError(f"switch threshold {threshold:.3f} V is not a gate level")
    w = read(folder / "gates.dat", COLUMNS)
    t, ga, gb = w["time"], w[GA], w[GB]
    park_edges = edges.crossings(t, w["v(park)"], vdd / 2)
    psel_edges = edges.crossings(t, w["v(psel)"], vdd / 2)
    if len(park_edges) != PARK_EDGES or len(psel_edges) != PSEL_EDGES:
        raise MeasureError(f"{len(park_edges)} PARK and {len(psel_edges)} PSEL edges, not {PARK_EDGES} and {PSEL_EDGES}")

    # parked windows: the selected gate above the threshold, the other below, before each edge out
    parked = list(zip(park_edges[0::2], park_edges[1::2]))
    for start, end in parked:
        probe = [e - 0.05e-9 for e in psel_edges if start < e < end] + [end - 0.05e-9]
        for when in probe:
            k = np.searchsorted(t, when)
            crossed = np.interp(t[k], t, w["v(psel)"]) > vdd / 2
            on, off = (gb[k], ga[k]) if crossed else (ga[k], gb[k])
            if not (on > threshold > off):
                raise MeasureError(f"parked at {t[k] * 1e9:.3f} ns the gates read {ga[k]:.3f} and {gb[k]:.3f} V")

    lo = edges.crossings(t, w["v(lop)"] - w["v(lon)"], 0.0)
    running = []
    for c in lo:
        fell = [e for e in park_edges[1::2] if e <= c]
        rises = [e for e in park_edges[0::2] if e > c]
        after_fall = (c - fell[-1] >= SETTLE) if fell else c >= SETTLE
        clear_of_rise = rises[0] - c >= LEAD if rises else t[-1] - c >= 0.5 / LO_HZ
        parked_now = any(a <= c <= b for a, b in parked)
        if after_fall and clear_of_rise and not parked_now:
            running.append(c)
    if len(running) < 8:
        raise MeasureError(f"only {len(running)} LO crossings with the LO running")

    overlap = edges.overlap_at(t, ga, gb, threshold, running, 0.5 / LO_HZ)
    gap = edges.gap_at(t, ga, gb, threshold, sorted([*park_edges, *psel_edges]), 1e-9)
    print(f"overlap_ps = {min(overlap) * 1e12:.2f}")
    print(f"overlap_max_ps = {max(overlap) * 1e12:.2f}")
    print(f"lo_crossings = {len(running)}")
    for value in gap:
        print(f"gap_ps = {value * 1e12:.2f}")
    print(f"vt_gate_v = {threshold:.4f}")

    # the switch threshold is VDD's: the TIA input level and V_T do not follow VDDLO
    for name, record, f_lo in LO_RUNS:
        r = read(folder / record, LO_COLUMNS)
        found = edges.running_overlap(r["time"], r[GA], r[GB], r["v(lop)"] - r["v(lon)"], threshold,
                                      1 / f_lo, 0.75 / f_lo, 6)
        print(f"{name} = {min(found) * 1e12:.2f}")


if __name__ == "__main__":
    try:
        main(Path(os.environ["SIGNOFF_DIR"]))
    except (MeasureError, KeyError, OSError) as error:
        sys.exit(f"edges post: {error}")
