"""Input-referred noise estimate of the noise bench, from the records in SIGNOFF_DIR."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from measure import noise  # noqa: E402
from measure.wrdata import MeasureError  # noqa: E402


def main(folder):
    gains = noise.parse((folder / "gains.txt").read_text())
    values_if = noise.parse((folder / "noise_if.txt").read_text())
    values_rf = noise.parse((folder / "noise_rf.txt").read_text())
    vn, gm_side, tia_side = noise.estimate(values_if, values_rf, gains["h_if"], gains["h_rf"])
    print(f"vn_nv = {vn * 1e9:.4f}")
    print(f"vn_gm_side_nv = {gm_side * 1e9:.4f}")
    print(f"vn_tia_side_nv = {tia_side * 1e9:.4f}")
    print(f"gain_parked_if = {gains['h_if']:.4f}")
    print(f"gain_parked_rf_tia_in = {gains['h_rf']:.4f}")


if __name__ == "__main__":
    try:
        main(Path(os.environ["SIGNOFF_DIR"]))
    except (MeasureError, KeyError, OSError) as error:
        sys.exit(f"noise post: {error}")
