import importlib.util
import math
import shutil
import tempfile
import unittest
from pathlib import Path
from unittest import mock

from measure import model
from measure.wrdata import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/model_blocks"
spec = importlib.util.spec_from_file_location("model_blocks_bench", ROOT / "benches/model/blocks.py")
blocks = importlib.util.module_from_spec(spec)
spec.loader.exec_module(blocks)


def db(value):
    return 20 * math.log10(value)


class BlockGain(unittest.TestCase):
    def test_known_gain(self):
        # (2/pi) x 12.8 mS x 2 kOhm = 16.30
        self.assertAlmostEqual(model.block_gain_db(12.8e-3, 2e3), db(2 / math.pi * 25.6), delta=1e-9)
        self.assertAlmostEqual(model.block_gain_db(12.8e-3, 2e3), 24.243, delta=1e-3)

    def test_no_gain_fails(self):
        for g1, r_f in ((0, 2e3), (12.8e-3, -2e3), (float("nan"), 2e3), (12.8e-3, float("inf"))):
            with self.subTest(g1=g1, r_f=r_f), self.assertRaises(MeasureError):
                model.block_gain_db(g1, r_f)

    def test_garbled_number_fails(self):
        for g1, r_f in (("12.8m", 2e3), (12.8e-3, None)):
            with self.subTest(g1=g1, r_f=r_f), self.assertRaises(MeasureError):
                model.block_gain_db(g1, r_f)


class Codes(unittest.TestCase):
    G1 = {"0": 3.2e-3, "1": 12.8e-3}
    R_F = {"0": 1.1e3, "1": 2e3}

    def test_each_code_takes_g1_by_its_first_bit_and_r_f_by_its_second(self):
        gains = model.block_gains_db(self.G1, self.R_F)
        self.assertEqual(list(gains), ["00", "01", "10", "11"])
        self.assertAlmostEqual(gains["01"], db(2 / math.pi * 3.2e-3 * 2e3), delta=1e-9)
        self.assertAlmostEqual(gains["10"], db(2 / math.pi * 12.8e-3 * 1.1e3), delta=1e-9)

    def test_steps_in_code_order(self):
        steps = model.code_steps_db(model.block_gains_db(self.G1, self.R_F))
        self.assertEqual(len(steps), 3)
        self.assertAlmostEqual(steps[0], db(2e3 / 1.1e3), delta=1e-9)
        self.assertAlmostEqual(steps[1], db(4 * 1.1e3 / 2e3), delta=1e-9)
        self.assertAlmostEqual(steps[2], db(2e3 / 1.1e3), delta=1e-9)

    def test_steps_do_not_follow_the_mapping_order(self):
        gains = {"11": 24.0, "10": 18.5, "01": 12.0, "00": 6.0}
        self.assertEqual(model.code_steps_db(gains), [6.0, 6.5, 5.5])

    def test_falling_gains_give_negative_steps(self):
        gains = {"00": 24.0, "01": 18.5, "10": 12.0, "11": 6.0}
        self.assertEqual(model.code_steps_db(gains), [-5.5, -6.5, -6.0])

    def test_a_missing_or_extra_code_fails(self):
        for gains in ({"00": 6.0, "01": 12.0, "11": 24.0}, {"00": 6.0, "01": 12.0, "10": 18.0, "11": 24.0, "12": 1.0}):
            with self.subTest(gains=gains), self.assertRaises(MeasureError):
                model.code_steps_db(gains)

    def test_a_garbled_gain_fails(self):
        for bad in (float("nan"), "18", None):
            with self.subTest(bad=bad), self.assertRaises(MeasureError):
                model.code_steps_db({"00": 6.0, "01": 12.0, "10": bad, "11": 24.0})

    def test_a_missing_state_fails(self):
        with self.assertRaises(MeasureError):
            model.block_gains_db({"0": 3.2e-3}, self.R_F)
        with self.assertRaises(MeasureError):
            model.block_gains_db(self.G1, {"0": 1e3, "1": 2e3, "2": 4e3})


class Figures(unittest.TestCase):
    def test_from_block_results(self):
        gm = {"0": {"gm1": 3.2e-3, "yout": 1j}, "1": {"gm1": 12.8e-3, "yout": 1j}}
        tia = {"0": {"rf": 1.1e3, "cf": 6e-12}, "1": {"rf": 2e3, "cf": 3e-12}}
        gains, steps = blocks.figures(gm, tia)
        self.assertAlmostEqual(gains["11"], db(2 / math.pi * 25.6), delta=1e-9)
        self.assertAlmostEqual(steps[1], db(4 * 1.1e3 / 2e3), delta=1e-9)

    def test_a_block_result_without_its_figure_fails(self):
        gm = {"0": {"gm1": 3.2e-3}, "1": {"yout": 1j}}
        tia = {"0": {"rf": 1.1e3}, "1": {"rf": 2e3}}
        with self.assertRaises(MeasureError):
            blocks.figures(gm, tia)


class GmBlockWithoutTones(unittest.TestCase):
    """The model bench's gm block with its two-tone transient left out, on hand-written AC records."""

    def run_block(self, files):
        with tempfile.TemporaryDirectory() as where:
            folder = Path(where)
            for target, source in files.items():
                shutil.copy(CASES / source, folder / target)
            with mock.patch.object(blocks.bench, "write_deck", return_value=folder / "gm.sp") as deck, \
                    mock.patch.object(blocks.bench, "simulate", return_value="") as run:
                result = blocks.bench.gm_block(folder, third_order=False)
            return result, deck, run

    FILES = {name: name for name in ("gm_ac_0.dat", "gm_ac_1.dat", "gm_yout_0.dat", "gm_yout_1.dat")}

    def test_known_transconductance_and_no_tones(self):
        result, deck, run = self.run_block(self.FILES)
        self.assertEqual(deck.call_args.args[1:], ("gm.sp", "gm.sp", ".param tones=0"))
        self.assertEqual(run.call_count, 1)
        self.assertAlmostEqual(result["0"]["gm1"], 5e-3, delta=1e-12)
        self.assertAlmostEqual(result["1"]["gm1"], 13e-3, delta=1e-12)
        self.assertNotIn("gm3", result["0"])
        self.assertAlmostEqual(result["1"]["yout"], 0.7e-3 + 2.7e-3j, delta=1e-12)

    def test_a_missing_record_fails(self):
        files = dict(self.FILES)
        del files["gm_yout_1.dat"]
        with self.assertRaises(MeasureError):
            self.run_block(files)

    def test_a_garbled_record_fails(self):
        files = dict(self.FILES, **{"gm_ac_1.dat": "gm_ac_1_garbled.dat"})
        with self.assertRaises(MeasureError):
            self.run_block(files)


if __name__ == "__main__":
    unittest.main()
