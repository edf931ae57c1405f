"""Gain droop from a 700 MHz to a 2.6 GHz LO, from the records in SIGNOFF_DIR."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from measure import branch  # noqa: E402
from measure.wrdata import MeasureError  # noqa: E402

COLUMNS = ["time", "v(rfp)", "v(rfn)", "v(ifp)", "v(ifn)", "i(vloi)"]


def main(folder):
    vddlo = float(os.environ["SIGNOFF_VDDLO"])
    slow = branch.load(folder / "lo_700.dat", COLUMNS)
    fast = branch.load(folder / "lo_2600.dat", COLUMNS)
    low = branch.vcg_db(slow, 700e6, 705e6, branch.SHORT_WINDOW)
    high = branch.vcg_db(fast, 2.6e9, 2.605e9)
    print(f"droop_db = {low - high:.4f}")
    print(f"vcg11_700_db = {low:.4f}")
    print(f"vcg11_2600_db = {high:.4f}")
    # LO drive of the I branch alone: its quad is all that VDDLO feeds
    print(f"plo_700_mw = {branch.mean_power_mw(slow, 'i(vloi)', vddlo, branch.SHORT_WINDOW):.4f}")
    print(f"plo_2600_mw = {branch.mean_power_mw(fast, 'i(vloi)', vddlo):.4f}")


if __name__ == "__main__":
    try:
        main(Path(os.environ["SIGNOFF_DIR"]))
    except (MeasureError, KeyError) as error:
        sys.exit(f"droop post: {error}")
