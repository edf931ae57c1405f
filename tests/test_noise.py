import math
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

from measure import noise
from measure.wrdata import MeasureError

CASES = Path(__file__).resolve().parent / "cases"
K_T = 1.380649e-23 * 300.15


def run_network():
    with tempfile.TemporaryDirectory() as folder:
        shutil.copy(CASES / "noise_network.sp", folder)
        proc = subprocess.run(["ngspice", "-b", "noise_network.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=60)
        out = Path(folder) / "noise_network.txt"
        if proc.returncode != 0 or not out.exists():
            raise RuntimeError(f"ngspice failed: {proc.stdout[-500:]}{proc.stderr[-500:]}")
        return out.read_text()


class ResistorNetwork(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.values = noise.parse(run_network())

    def test_groups_match_thermal_noise(self):
        # each resistor's noise current into the 800 Ohm parallel combination
        v_gm = math.sqrt(4 * K_T / 1e3) * 800
        v_tia = math.sqrt(4 * K_T / 4e3) * 800
        found = noise.groups(self.values)
        self.assertAlmostEqual(found["gm"] / v_gm, 1, delta=0.01)
        self.assertAlmostEqual(found["tia"] / v_tia, 1, delta=0.01)
        vn, gm_side, tia_side = noise.estimate(self.values, self.values, 4.0, 2.0)
        self.assertAlmostEqual(gm_side / (math.pi / 2 * v_gm / 2.0), 1, delta=0.01)
        self.assertAlmostEqual(tia_side / (v_tia / (2 / math.pi * 4.0)), 1, delta=0.01)
        self.assertAlmostEqual(vn, math.hypot(gm_side, tia_side), delta=1e-15)

    def test_gains_in_either_order_move_the_right_group(self):
        _, gm_a, tia_a = noise.estimate(self.values, self.values, 4.0, 2.0)
        _, gm_b, tia_b = noise.estimate(self.values, self.values, 2.0, 4.0)
        self.assertAlmostEqual(gm_a / gm_b, 2, delta=1e-9)
        self.assertAlmostEqual(tia_b / tia_a, 2, delta=1e-9)

    def test_missing_total_fails(self):
        values = dict(self.values)
        del values["onoise_spectrum"]
        with self.assertRaises(MeasureError):
            noise.groups(values)

    def test_dropped_device_fails(self):
        values = {k: v for k, v in self.values.items() if "xgm" not in k}
        with self.assertRaises(MeasureError):
            noise.groups(values)

    def test_non_positive_gain_fails(self):
        with self.assertRaises(MeasureError):
            noise.estimate(self.values, self.values, 0.0, 2.0)

    def test_garbled_value_fails(self):
        with self.assertRaises(MeasureError):
            noise.parse("onoise_spectrum = 1.2e-9\nonoise_r1 = 3.1x-10\n")


if __name__ == "__main__":
    unittest.main()
