"""Compare the noise bench's switching noise gain with the injection bench's, from one signoff sim folder."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from measure import noise  # noqa: E402
from measure.wrdata import MeasureError  # noqa: E402

LIMIT = 0.10


def figure(folder, bench, corner, name):
    path = Path(folder) / "spec" / bench / corner / "post.log"
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    values = noise.parse(path.read_text())
    if name not in values:
        raise MeasureError(f"{path}: no {name}")
    return values[name]


def main(folder, corner):
    estimate = figure(folder, "noise", corner, "noise_gain_switching")
    parked = figure(folder, "noise", corner, "noise_gain_parked")
    injected = figure(folder, "noise_inject", corner, "noise_gain_injected")
    error = injected / estimate - 1
    print(f"corner = {corner}")
    print(f"noise_gain_parked = {parked:.4f}")
    print(f"noise_gain_estimate = {estimate:.4f}")
    print(f"noise_gain_injected = {injected:.4f}")
    print(f"difference_pct = {100 * error:.2f}")
    if abs(error) > LIMIT:
        sys.exit(f"noise compare: the injection differs from the estimate by {100 * error:.1f}%, over {100 * LIMIT:.0f}%")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: noise_compare.py FOLDER CORNER")
    try:
        main(sys.argv[1], sys.argv[2])
    except MeasureError as error:
        sys.exit(f"noise compare: {error}")
