"""Phase margins of the OTA's differential and common-mode loops from the loop bench's records."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from measure import ac, branch, loop  # noqa: E402
from measure.wrdata import MeasureError, read  # noqa: E402


def loop_gain(folder, mode, code):
    v = read(folder / f"{mode}_v_{code}.dat", ["frequency", "xr", "xi"])
    i = read(folder / f"{mode}_i_{code}.dat", ["frequency", "xr", "xi"])
    if len(v["frequency"]) != len(i["frequency"]) or any(abs(v["frequency"] - i["frequency"]) > 1e-6 * i["frequency"]):
        raise MeasureError(f"{mode} runs of code {code} have different frequencies")
    return v["frequency"], loop.return_ratio(v["xr"] + 1j * v["xi"], i["xr"] + 1j * i["xi"])


def main(folder):
    found = {}
    for mode in ("dm", "cm"):
        for code in branch.CODES:
            found[mode, code] = ac.phase_margin(*loop_gain(folder, mode, code))
    for mode in ("dm", "cm"):
        for code in branch.CODES:
            print(f"pm_{mode}_deg = {found[mode, code][0]:.3f}")
    for mode in ("dm", "cm"):
        for code in branch.CODES:
            print(f"ugf_{mode}{code}_mhz = {found[mode, code][1] / 1e6:.3f}")


if __name__ == "__main__":
    try:
        main(Path(os.environ["SIGNOFF_DIR"]))
    except (MeasureError, KeyError) as error:
        sys.exit(f"loop post: {error}")
