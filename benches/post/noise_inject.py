"""Noise gain of the OTA with the LO running, from the injection bench's record."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from measure import noise  # noqa: E402
from measure.wrdata import MeasureError, read  # noqa: E402

TONE_HZ = 1e6
WINDOW = (0.2e-6, 1.2e-6)


def main(folder):
    record = read(folder / "inject.dat", ["time", "vo", "vj"])
    v_in = noise.phasor(record["time"], record["vj"], TONE_HZ, *WINDOW)
    v_out = noise.phasor(record["time"], record["vo"], TONE_HZ, *WINDOW)
    if abs(v_in) < 1e-6:
        raise MeasureError("no injected tone in the record")
    print(f"v_injected_mv = {abs(v_in) * 1e3:.4f}")
    print(f"v_out_mv = {abs(v_out) * 1e3:.4f}")
    print(f"noise_gain_injected = {abs(v_out / v_in):.4f}")


if __name__ == "__main__":
    try:
        main(Path(os.environ["SIGNOFF_DIR"]))
    except (MeasureError, KeyError, OSError) as error:
        sys.exit(f"noise_inject post: {error}")
