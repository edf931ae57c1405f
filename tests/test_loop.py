import unittest

import numpy as np

from measure import ac, loop
from measure.wrdata import MeasureError


def runs(a0, pole, beta, z_out, z_load, freq):
    """Both injection runs of a controlled source -A*beta*V(far) with output impedance z_out into z_load."""
    gain = a0 / (1 + 1j * freq / pole)
    d = 1 + gain * beta + z_out / z_load
    v_far = 1 / d
    v_current_run = z_out / d
    i_probe = v_current_run / z_load - 1
    return v_far, i_probe, gain * beta * z_load / (z_load + z_out)


class ReturnRatio(unittest.TestCase):
    def test_known_loop_with_loading(self):
        f = np.logspace(3, 10, 701)
        z_load = 2e3 / (1 + 1j * f / 50e6)
        v_far, i_probe, exact = runs(2000, 1e5, 0.3, 400.0, z_load, f)
        t = loop.return_ratio(v_far, i_probe)
        self.assertLess(np.max(np.abs(t / exact - 1)), 1e-9)

    def test_output_impedance_counts(self):
        f = np.logspace(3, 10, 701)
        v1, i1, _ = runs(2000, 1e5, 0.3, 100.0, 2e3, f)
        v2, i2, _ = runs(2000, 1e5, 0.3, 2e3, 2e3, f)
        ratio = loop.return_ratio(v1, i1)[0] / loop.return_ratio(v2, i2)[0]
        self.assertAlmostEqual(abs(ratio), (2e3 + 2e3) / (2e3 + 100.0), delta=1e-6)

    def test_margin_from_injection_runs(self):
        f = np.logspace(3, 11, 1601)
        gain = 1000 / (1 + 1j * f / 1e5) / (1 + 1j * f / 300e6)
        # an ideal near side (z_out = 0): the current run reads exactly -1
        t = loop.return_ratio(1 / (1 + gain), np.full_like(f, -1 + 0j))
        self.assertAlmostEqual(ac.phase_margin(f, t)[0], ac.phase_margin(f, gain)[0], delta=1e-6)

    def test_swapped_probe_sign_is_caught(self):
        f = np.logspace(3, 10, 701)
        v_far, i_probe, exact = runs(2000, 1e5, 0.3, 400.0, 2e3, f)
        swapped = loop.return_ratio(v_far, -i_probe - 2)
        self.assertGreater(np.max(np.abs(swapped / exact - 1)), 0.5)

    def test_runs_of_unequal_length_fail(self):
        with self.assertRaises(MeasureError):
            loop.return_ratio(np.ones(3), np.ones(4))


if __name__ == "__main__":
    unittest.main()
