"""Figures of the vcg and mismatch benches from the records they wrote in SIGNOFF_DIR."""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from measure import branch  # noqa: E402
from measure.wrdata import MeasureError, read  # noqa: E402

RF_COLUMNS = ["time", "v(rfp)", "v(rfn)", "v(ifp)", "v(ifn)", "i(vddi)", "i(vddq)", "v(ifqp)", "v(ifqn)",
              "v(xiq.xcore.vcm)"]
TM_COLUMNS = ["time", "v(rfp)", "v(rfn)", "v(ifp)", "v(ifn)", "v(g1)", "v(g0)", "v(psel)", "v(park)", "v(tbusy)"]
SPLIT_COLUMNS = ["frequency", "hr", "hi", "tr", "ti"]
TMAC_COLUMNS = ["frequency", "hr", "hi"]


def main(folder, iq, parked_tm):
    vdd = float(os.environ["SIGNOFF_VDD"])
    vcg = {}
    records = {}
    for code in branch.CODES:
        records[code] = branch.load(folder / f"rf_{code}.dat", RF_COLUMNS)
        vcg[code] = branch.vcg_db(records[code], window=branch.SHORT_WINDOW)
    if parked_tm:
        # the mismatch bench: the eight test-mode gains from parked .ac runs
        steps = branch.parked_steps({(code, psel): read(folder / f"tmac_{code}_{psel}.dat", TMAC_COLUMNS)
                                     for code in branch.CODES for psel in (0, 1)})
    else:
        # the test-mode record: the sequencer's eight steps, read while its busy flag is up
        test_record = branch.load(folder / "tm.dat", TM_COLUMNS)
        branch.within_run(test_record)
        steps = branch.test_steps(test_record)
    branch.in_order(steps)
    predicted = branch.prediction_db(steps)
    split = {}
    for code in branch.CODES:
        drive = read(folder / f"split_rf_{code}.dat", SPLIT_COLUMNS)
        probe = read(folder / f"split_inj_{code}.dat", SPLIT_COLUMNS)
        split[code] = branch.loss_split(drive, probe)

    print(f"vcg11_db = {vcg['11']:.4f}")
    for low, high in zip(branch.CODES, branch.CODES[1:]):
        print(f"step_db = {vcg[high] - vcg[low]:.4f}")
    for code in branch.CODES:
        print(f"pred_err_db = {predicted[code] - vcg[code]:.4f}")
    # VDDI feeds the I branch and the shared reference, VDDQ the Q branch alone
    print(f"p11_mw = {branch.mean_power_mw(records['11'], 'i(vddi)', vdd, branch.SHORT_WINDOW):.4f}")
    print(f"pq11_mw = {branch.mean_power_mw(records['11'], 'i(vddq)', vdd, branch.SHORT_WINDOW):.4f}")
    for code in ("00", "01", "10"):
        print(f"vcg{code}_db = {vcg[code]:.4f}")
    # losses against the gain that RF mode and test mode share, positive when gain is lost
    for code in branch.CODES:
        print(f"rf_loss_db = {split[code][0] - vcg[code]:.4f}")
    for code in branch.CODES:
        print(f"test_loss_db = {split[code][1]:.4f}")
    for code in branch.CODES:
        print(f"shared{code}_db = {split[code][0]:.4f}")
    for code in branch.CODES:
        print(f"plan_dev{code}_db = {vcg[code] - branch.ideal_vcg_db(code):.4f}")
    for code, psel, gain in steps:
        print(f"tm{code}_psel{psel}_db = {20 * math.log10(gain):.4f}")
    # code 11 with the LO running: the IF output's DC offset and common mode against VCM
    print(f"offset11_mv = {branch.if_offset_mv(records['11'], branch.SHORT_WINDOW):.4f}")
    print(f"cm11_mv = {branch.output_cm_mv(records['11'], window=branch.SHORT_WINDOW):.4f}")
    if iq:
        gain, phase = branch.iq_balance(records["11"], branch.SHORT_WINDOW)
        print(f"iq_gain_db = {gain:.4f}")
        print(f"iq_phase_deg = {phase:.4f}")


if __name__ == "__main__":
    try:
        main(Path(os.environ["SIGNOFF_DIR"]), "--iq" in sys.argv[1:], "--parked-tm" in sys.argv[1:])
    except (MeasureError, KeyError) as error:
        sys.exit(f"vcg post: {error}")
