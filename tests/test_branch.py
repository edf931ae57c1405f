import math
import unittest

import numpy as np

from measure import branch
from measure.wrdata import MeasureError

GAINS = {("00", 0): 2.0, ("00", 1): 2.2, ("01", 0): 4.0, ("01", 1): 4.0,
         ("10", 0): 8.0, ("10", 1): 8.0, ("11", 0): 16.0, ("11", 1): 15.0}


def test_record(gains=GAINS, skew=3e-12, hold=1e-6):
    """Eight steps of a 5 MHz tone; G0 and PSEL edges land together, a few ps apart."""
    order = [("00", 0), ("00", 1), ("01", 0), ("01", 1), ("10", 0), ("10", 1), ("11", 0), ("11", 1)]
    t = np.arange(0, hold * len(order), 2e-9)
    step = np.minimum((t // hold).astype(int), len(order) - 1)
    shifted = np.clip(((t - skew) // hold).astype(int), 0, len(order) - 1)
    rf = 5e-3 * np.sin(2 * np.pi * 5e6 * t)
    gain = np.array([gains[order[k]] * (-1) ** order[k][1] for k in step])
    data = {
        "time": t, "v(rfp)": rf / 2, "v(rfn)": -rf / 2, "v(ifp)": 0.3 + gain * rf / 2, "v(ifn)": 0.3 - gain * rf / 2,
        "v(g1)": np.array([1.2 * int(order[k][0][0]) for k in step]),
        "v(g0)": np.array([1.2 * int(order[k][0][1]) for k in shifted]),
        "v(psel)": np.array([1.2 * order[k][1] for k in step]),
        "v(park)": np.full_like(t, 1.2),
    }
    return data


class TestSteps(unittest.TestCase):
    def test_known_gains_come_back_per_step(self):
        steps = branch.test_steps(test_record())
        self.assertEqual(len(steps), 8)
        for code, psel, gain in steps:
            self.assertAlmostEqual(gain / GAINS[code, psel], 1, delta=1e-3)

    def test_prediction_averages_both_psel_states(self):
        predicted = branch.prediction_db(branch.test_steps(test_record()))
        self.assertAlmostEqual(predicted["00"], 20 * math.log10(2 / math.pi * 2.1), delta=1e-3)
        self.assertAlmostEqual(predicted["11"], 20 * math.log10(2 / math.pi * 15.5), delta=1e-3)

    def test_park_low_fails(self):
        data = test_record()
        data["v(park)"] = np.zeros_like(data["time"])
        with self.assertRaises(MeasureError):
            branch.test_steps(data)

    def test_missing_code_fails(self):
        steps = [s for s in branch.test_steps(test_record()) if s[0] != "10"]
        with self.assertRaises(MeasureError):
            branch.prediction_db(steps)


class ConversionGain(unittest.TestCase):
    def test_known_converter_output(self):
        t = np.arange(0, 300e-9, 5e-12)
        rf = 0.01 * np.cos(2 * np.pi * 705e6 * t)
        out = 0.16 * np.cos(2 * np.pi * 5e6 * t + 0.3) + 0.02 * np.sin(2 * np.pi * 700e6 * t)
        data = {"time": t, "v(rfp)": rf / 2, "v(rfn)": -rf / 2, "v(ifp)": 0.3 + out / 2, "v(ifn)": 0.3 - out / 2}
        self.assertAlmostEqual(branch.vcg_db(data), 20 * math.log10(16), delta=0.01)


if __name__ == "__main__":
    unittest.main()
