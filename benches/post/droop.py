"""Gain droop from a 700 MHz to a 2.6 GHz LO, from the records in SIGNOFF_DIR."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from measure import branch  # noqa: E402
from measure.wrdata import MeasureError  # noqa: E402

COLUMNS = ["time", "v(rfp)", "v(rfn)", "v(ifp)", "v(ifn)"]


def main(folder):
    low = branch.vcg_db(branch.load(folder / "lo_700.dat", COLUMNS), 700e6, 705e6)
    high = branch.vcg_db(branch.load(folder / "lo_2600.dat", COLUMNS), 2.6e9, 2.605e9)
    print(f"droop_db = {low - high:.4f}")
    print(f"vcg11_700_db = {low:.4f}")
    print(f"vcg11_2600_db = {high:.4f}")


if __name__ == "__main__":
    try:
        main(Path(os.environ["SIGNOFF_DIR"]))
    except (MeasureError, KeyError) as error:
        sys.exit(f"droop post: {error}")
