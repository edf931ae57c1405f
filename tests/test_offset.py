import math
import unittest

import numpy as np

from measure import branch, tones
from measure.wrdata import MeasureError

T = np.arange(0, 230e-9, 5e-12)
W_IF = 2 * np.pi * 5e6
W_LO = 2 * np.pi * 700e6


def record(offset=0.0, cm=0.31, vcm=0.30, a_i=0.16):
    """A converting branch: the IF tone and LO ripple at the output, a DC offset and a common mode."""
    i_out = offset + a_i * np.cos(W_IF * T + 0.3) + 0.02 * np.sin(W_LO * T)
    return {"time": T, "v(ifp)": cm + i_out / 2, "v(ifn)": cm - i_out / 2,
            "v(xi.xcore.vcm)": np.full_like(T, vcm)}


class Offset(unittest.TestCase):
    def test_known_offset_with_tones_on_top(self):
        self.assertAlmostEqual(branch.if_offset_mv(record(offset=3e-3)), 3.0, delta=0.01)

    def test_sign_and_size_follow_the_input(self):
        self.assertAlmostEqual(branch.if_offset_mv(record(offset=-6e-3)), -6.0, delta=0.01)
        self.assertAlmostEqual(branch.if_offset_mv(record(offset=0.0)), 0.0, delta=0.01)

    def test_level_of_a_plain_tone(self):
        t = np.arange(0, 1e-6, 1e-9)
        self.assertAlmostEqual(tones.level(t, 0.5 + np.sin(2 * np.pi * 5e6 * t), [5e6]), 0.5, delta=1e-6)

    def test_missing_column_fails(self):
        data = record()
        del data["v(ifn)"]
        with self.assertRaises(MeasureError):
            branch.if_offset_mv(data)

    def test_short_record_fails(self):
        data = {name: value[T < 100e-9] for name, value in record().items()}
        with self.assertRaises(MeasureError):
            branch.if_offset_mv(data)


class CommonMode(unittest.TestCase):
    def test_known_common_mode_both_signs(self):
        self.assertAlmostEqual(branch.output_cm_mv(record(cm=0.31, vcm=0.30)), 10.0, delta=0.01)
        self.assertAlmostEqual(branch.output_cm_mv(record(cm=0.28, vcm=0.30)), -20.0, delta=0.01)

    def test_missing_vcm_fails(self):
        data = record()
        del data["v(xi.xcore.vcm)"]
        with self.assertRaises(MeasureError):
            branch.output_cm_mv(data)


if __name__ == "__main__":
    unittest.main()
