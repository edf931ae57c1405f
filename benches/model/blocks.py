"""Block bench: the baseband model's gain per code from the gm and tia block runs alone, and its code steps.

The model's gain is (2/pi) eta g1 R_F (model/dolvik_bb.va). This bench takes g1 per G1 from the gm block's
AC run (schematic) and R_F per G0 from the tia block's transimpedance fit (extracted TIA core), as the model
bench does, and prints (2/pi) g1 R_F in each code, eta and the input divider aside: no quad run, no
two-tone transient, no branch transient. A slip in the Gm or the TIA that moves a code step shows here at
the cost of two block runs.

Runs in SIGNOFF_DIR with the corner's models and cells ($SIGNOFF_HEADER, $SIGNOFF_NETLIST), one ngspice run
after the other, each in a folder of its own.
"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches/model"))

import run as bench  # noqa: E402  the model bench's block runs
from measure import model  # noqa: E402
from measure.wrdata import MeasureError  # noqa: E402


def figures(gm, tia):
    """Gain per code and the three code steps, from the gm and tia block results."""
    try:
        g1 = {key: gm[key]["gm1"] for key in gm}
        r_f = {key: tia[key]["rf"] for key in tia}
    except (KeyError, TypeError) as error:
        raise MeasureError(f"a block result has no {error}") from None
    gains = model.block_gains_db(g1, r_f)
    return gains, model.code_steps_db(gains)


def main(folder):
    # BLOCKS
    gm = bench.gm_block(bench.own_folder(folder, "gm"), third_order=False)
    tia = bench.tia_block(bench.own_folder(folder, "tia"))
    gains, steps = figures(gm, tia)

    for code in model.CODES:
        print(f"gain{code}_db = {gains[code]:.4f}")
    # one value per step, in code order 00-01 01-10 10-11
    for step in steps:
        print(f"step_db = {step:.4f}")
    for key in "01":
        print(f"gm1_g1_{key} = {gm[key]['gm1']:.6g}")
    for key in "01":
        print(f"rf_g0_{key} = {tia[key]['rf']:.6g}")


if __name__ == "__main__":
    try:
        main(Path(os.environ["SIGNOFF_DIR"]))
    except (bench.BenchError, MeasureError, KeyError, OSError) as error:
        sys.exit(f"model_blocks bench: {error}")
