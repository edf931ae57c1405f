"""IF -3 dB bandwidth per code from the parked .ac records in SIGNOFF_DIR."""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from measure import ac, branch  # noqa: E402
from measure.wrdata import MeasureError, read  # noqa: E402


def main(folder):
    for code in branch.CODES:
        data = read(folder / f"ac_{code}.dat", ["frequency", "h"])
        print(f"bw_mhz = {ac.upper_3db(data['frequency'], data['h']) / 1e6:.4f}")
    for code in branch.CODES:
        data = read(folder / f"ac_{code}.dat", ["frequency", "h"])
        print(f"parked{code}_db = {20 * math.log10(max(data['h'])):.4f}")


if __name__ == "__main__":
    try:
        main(Path(os.environ["SIGNOFF_DIR"]))
    except (MeasureError, KeyError) as error:
        sys.exit(f"ifbw post: {error}")
