"""Input-referred noise estimate of the noise bench, from the records in SIGNOFF_DIR."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from measure import noise  # noqa: E402
from measure.wrdata import MeasureError  # noqa: E402


def main(folder):
    gains = noise.parse((folder / "gains.txt").read_text())
    values = noise.parse((folder / "noise_all.txt").read_text())
    vn, groups = noise.estimate(values, gains["h1"], gains["h5"])
    print(f"vn_nv = {vn * 1e9:.4f}")
    print(f"gain_parked_1mhz = {gains['h1']:.4f}")
    print(f"gain_parked_5mhz = {gains['h5']:.4f}")
    for name in ("gm", "tia", "other"):
        print(f"onoise_{name}_nv = {groups[name] * 1e9:.4f}")


if __name__ == "__main__":
    try:
        main(Path(os.environ["SIGNOFF_DIR"]))
    except (MeasureError, KeyError, OSError) as error:
        sys.exit(f"noise post: {error}")
