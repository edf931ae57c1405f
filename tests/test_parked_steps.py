import math
import unittest

import numpy as np

from measure import branch
from measure.wrdata import MeasureError


def ac(gain, phase_deg=180.0, freqs=(5e6, 705e6)):
    h = gain * np.exp(1j * math.radians(phase_deg))
    f = np.array(freqs, float)
    return {"frequency": f, "hr": np.full_like(f, h.real), "hi": np.full_like(f, h.imag)}


def records(gains):
    return {(code, psel): ac(gains[(code, psel)]) for code in branch.CODES for psel in (0, 1)}


GAINS = {(code, psel): 10 ** ((12 + 6 * k) / 20) * (1.02 if psel else 0.98)
         for k, code in enumerate(branch.CODES) for psel in (0, 1)}


class ParkedSteps(unittest.TestCase):
    def test_known_gains_in_sequence_order(self):
        steps = branch.parked_steps(records(GAINS))
        branch.in_order(steps)
        for code, psel, gain in steps:
            self.assertAlmostEqual(gain, GAINS[(code, psel)], places=9)

    def test_prediction_averages_both_psel_states(self):
        predicted = branch.prediction_db(branch.parked_steps(records(GAINS)))
        # (2/pi) x the mean of 0.98 g and 1.02 g is (2/pi) g: 12 dB less 3.92 dB in code 00
        self.assertAlmostEqual(predicted["00"], 12 + 20 * math.log10(2 / math.pi), places=6)
        self.assertAlmostEqual(predicted["11"] - predicted["00"], 18.0, places=6)

    def test_psel_states_not_swapped(self):
        steps = branch.parked_steps(records(GAINS))
        self.assertLess(steps[0][2], steps[1][2])

    def test_missing_state_fails(self):
        given = records(GAINS)
        del given[("10", 1)]
        with self.assertRaises(MeasureError):
            branch.parked_steps(given)

    def test_no_point_at_the_if_fails(self):
        given = records(GAINS)
        given[("01", 0)] = ac(2.0, freqs=(4e6, 705e6))
        with self.assertRaises(MeasureError):
            branch.parked_steps(given)

    def test_zero_or_garbled_gain_fails(self):
        given = records(GAINS)
        given[("11", 1)] = ac(0.0)
        with self.assertRaises(MeasureError):
            branch.parked_steps(given)
        given[("11", 1)] = ac(float("nan"))
        with self.assertRaises(MeasureError):
            branch.parked_steps(given)


if __name__ == "__main__":
    unittest.main()
