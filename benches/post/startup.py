"""Start-up figures from the records of the startup bench in SIGNOFF_DIR."""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from measure import envelope, settle  # noqa: E402
from measure.wrdata import MeasureError, read  # noqa: E402

COLUMNS = ["time", "v(vddi)", "rb", "v(ifp)", "v(ifn)", "v(park)"]
IREF_BAND = 0.01            # settled within 1% of the final reference current
CM_BAND = 5e-3              # TIA output common mode within 5 mV of its final value
TONE_COLUMNS = ["time", "v(vddi)", "v(rfp)", "v(rfn)", "v(ifp)", "v(ifn)"]
F_TONE = 5e6
GAIN_BAND_DB = 0.5          # parked 5 MHz gain within 0.5 dB of its final value
GAIN_WINDOW = 200e-9        # one period of the tone, centred
GAIN_FINAL = 2e-6
GAIN_PLAN_DB = 20 * math.log10(12.8e-3 * 2e3)   # parked Gm R_TIA in code 11, 28.2 dB
GAIN_TOLERANCE_DB = 3.0


def iref(data, r_b):
    return data["rb"] / r_b


def value_at(data, column, when, r_b=None):
    wave = iref(data, r_b) if column == "iref" else data[column]
    if not data["time"][0] <= when <= data["time"][-1]:
        raise MeasureError(f"{when:g} s lies outside the record")
    return float(np.interp(when, data["time"], wave))


def supply_at(data, share):
    vdd = data["v(vddi)"]
    above = np.nonzero(vdd >= share * np.max(vdd))[0]
    return float(data["time"][above[0]])


def case(data, r_b, start, stop, sample):
    """iref at sample; settling of iref and of the output CM from start, within [start, stop]."""
    keep = data["time"] <= stop
    t = data["time"][keep]
    current = iref(data, r_b)[keep]
    cm = 0.5 * (data["v(ifp)"] + data["v(ifn)"])[keep]
    i_final = float(np.mean(current[t >= stop - 2e-6]))
    return value_at(data, "iref", sample, r_b), bounded_settle(t, current, start, IREF_BAND * abs(i_final)), \
        bounded_settle(t, cm, start, CM_BAND)


def bounded_settle(t, wave, start, band):
    """Settling time from start; a wave still moving at the end of its window has taken at least the window.

    Every window here is 30 us or longer, three times the start-up rows' 10 us, so a wave that never settles
    fails them."""
    try:
        return settle.settle_time(t, wave, start, band, 2e-6)[0]
    except settle.NotSettled:
        return float(t[-1] - start)


def park_edge(data):
    """Time of PARK's one fall through mid-rail. A fall counts once it has passed from above 70% of
    the high level to below 30%: both branches' gating loads the pin, and their kick can wiggle it
    across mid-rail within one edge."""
    park = data["v(park)"]
    high = np.max(park)
    falls, armed, mid = [], False, None
    for k, level in enumerate(park):
        if level > 0.7 * high:
            armed, mid = True, None
        elif armed and mid is None and level <= 0.5 * high:
            mid = k
        if armed and level < 0.3 * high:
            falls.append(mid if mid is not None else k)
            armed, mid = False, None
    if len(falls) != 1:
        raise MeasureError(f"expected one falling PARK edge, found {len(falls)}")
    return float(data["time"][falls[0]])


def gm_settle(data):
    """Time from the supply at 90% until the parked 5 MHz gain stays within its band; and that gain."""
    t90 = supply_at(data, 0.9)
    # before the supply is up the output holds no tone at all, so the track starts at 90%
    keep = data["time"] >= t90 - GAIN_WINDOW
    t = data["time"][keep]
    centres, gain = envelope.gain_track_db(t, (data["v(rfp)"] - data["v(rfn)"])[keep],
                                           (data["v(ifp)"] - data["v(ifn)"])[keep], F_TONE, GAIN_WINDOW, 20e-9)
    return envelope.settle_after(centres, gain, t90, centres[-1], GAIN_BAND_DB, GAIN_FINAL)


def main(folder):
    r_b = float((folder / "rb_ohm.txt").read_text().split()[-1])
    if not r_b > 0:
        raise MeasureError("replica R_B is not positive")
    results = []

    fast = read(folder / "st_fast.dat", COLUMNS)
    t90 = supply_at(fast, 0.9)
    edge = park_edge(fast)
    results.append(case(fast, r_b, t90, edge - 0.1e-6, t90 + 31e-6))
    results.append(case(fast, r_b, edge, fast["time"][-1], fast["time"][-1]))

    # The 1 ms ramp still has 100 us to go at 90%, and VCM is a ratio of the supply, so this case
    # is timed from the end of the ramp and printed under a name of its own.
    slow = read(folder / "st_slow.dat", COLUMNS)
    slow_case = case(slow, r_b, supply_at(slow, 0.999), slow["time"][-1], slow["time"][-1])

    dead = read(folder / "st_dead.dat", COLUMNS)
    results.append(case(dead, r_b, dead["time"][0], dead["time"][-1], dead["time"][-1]))

    for current, _, _ in [*results, slow_case]:
        print(f"iref_ua = {current * 1e6:.4f}")
    for _, t_iref, t_cm in results:
        print(f"settle_us = {t_iref * 1e6:.4f}")
        print(f"settle_us = {t_cm * 1e6:.4f}")
    print(f"settle_slow_us = {slow_case[1] * 1e6:.4f}")
    print(f"settle_slow_us = {slow_case[2] * 1e6:.4f}")

    tone = read(folder / "st_tone.dat", TONE_COLUMNS)
    try:
        settle_time, final = gm_settle(tone)
        envelope.working(final, GAIN_PLAN_DB, GAIN_TOLERANCE_DB)
    except (envelope.NotSettled, envelope.NotWorking):
        # still moving, or settled on a dead branch's leakage, at the end of the record: the gain has
        # taken at least the record from 90% to come up
        print(f"gm_settle_us = {(tone['time'][-1] - supply_at(tone, 0.9)) * 1e6:.4f}")
        return
    print(f"gm_settle_us = {settle_time * 1e6:.4f}")
    print(f"parked_gain_db = {final:.4f}")


if __name__ == "__main__":
    try:
        main(Path(os.environ["SIGNOFF_DIR"]))
    except (MeasureError, KeyError, OSError, ValueError, IndexError) as error:
        sys.exit(f"startup post: {error}")
