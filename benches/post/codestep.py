"""Code-change settling from the record of the codestep bench in SIGNOFF_DIR."""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from measure import envelope  # noqa: E402
from measure.wrdata import MeasureError, read  # noqa: E402

COLUMNS = ["time", "v(rfp)", "v(rfn)", "v(ifp)", "v(ifn)", "v(g1)", "v(g0)"]
F_TONE = 5e6
WINDOW = 200e-9          # one period of the tone, centred: the track lags a step by half of it
STEP = 20e-9
BAND_DB = 0.5            # the specification's settling band
HOLD_BAND_DB = 0.05      # what a test-mode step needs before its 400 ns reading window
READ_WINDOW = 400e-9
FINAL = 1e-6
EDGES = 5                # G1 up, G0 down, G1 down, G0 up, then G1 up with G0 down
CODES = ["11", "10", "00", "01", "10"]
GM = {"0": 3.2e-3, "1": 12.8e-3}
R_TIA = {"0": 1e3, "1": 2e3}
TOLERANCE_DB = 3.0       # a working branch lies within this of the gain plan in every code


def plan_db(code):
    return 20 * math.log10(GM[code[0]] * R_TIA[code[1]])


def code_edges(data, vdd):
    found = envelope.edges(data["time"], data["v(g1)"], vdd / 2) + envelope.edges(data["time"], data["v(g0)"], vdd / 2)
    found.sort()
    merged = []
    for when, _ in found:
        if merged and when - merged[-1] < 50e-9:
            continue
        merged.append(when)
    if len(merged) != EDGES:
        raise MeasureError(f"expected {EDGES} code edges, found {len(merged)}")
    return merged


def main(folder):
    vdd = float(os.environ["SIGNOFF_VDD"])
    data = read(folder / "cs.dat", COLUMNS)
    t = data["time"]
    centres, gain = envelope.gain_track_db(t, data["v(rfp)"] - data["v(rfn)"], data["v(ifp)"] - data["v(ifn)"],
                                           F_TONE, WINDOW, STEP)
    marks = code_edges(data, vdd)
    # a window centred closer than half its length to the next edge already holds the next code
    stops = [mark - WINDOW / 2 for mark in marks[1:]] + [t[-1] - WINDOW / 2]
    settles = []
    holds = []
    for start, stop, code in zip(marks, stops, CODES):
        # a gain still moving at the end of its segment has settled in no less than the segment
        try:
            settle, final = envelope.settle_after(centres, gain, start, stop, BAND_DB, FINAL)
            envelope.working(final, plan_db(code), TOLERANCE_DB)
            print(f"code_gain_db = {final:.4f}")
        except envelope.NotSettled:
            settle = stop - start
        try:
            fine, _ = envelope.settle_after(centres, gain, start, stop, HOLD_BAND_DB, FINAL)
        except envelope.NotSettled:
            fine = stop - start
        settles.append(settle)
        holds.append(fine + READ_WINDOW)
    for settle in settles:
        print(f"code_settle_us = {settle * 1e6:.4f}")
    for hold in holds:
        print(f"hold_min_us = {hold * 1e6:.4f}")
    print(f"code_settle_worst_us = {envelope.worst(settles) * 1e6:.4f}")


if __name__ == "__main__":
    try:
        main(Path(os.environ["SIGNOFF_DIR"]))
    except (MeasureError, KeyError, OSError, ValueError) as error:
        sys.exit(f"codestep post: {error}")
