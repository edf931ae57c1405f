import math
import unittest

import numpy as np

from measure import model
from measure.wrdata import MeasureError


def cubic_record(g1, g3, amplitude, phase=0.7, freq=705e6, periods=12, step=5e-12):
    t = np.arange(0, periods / freq, step)
    v = amplitude * np.cos(2 * np.pi * freq * t + phase)
    return t, v, g1 * v + g3 * v ** 3


def two_tone_record(g1, g3, amplitude, f_1=705e6, f_2=715e6, span=100e-9, step=5e-12):
    t = np.arange(0, span, step)
    v = amplitude * (np.cos(2 * np.pi * f_1 * t + 0.4) + np.cos(2 * np.pi * f_2 * t - 1.3))
    return t, v, g1 * v + g3 * v ** 3


class ThirdOrderTwoTone(unittest.TestCase):
    def fit(self, g3, amplitude=0.045):
        t, v, i = two_tone_record(3.7e-3, g3, amplitude)
        return model.third_order_two_tone(t, v, i, 705e6, 715e6, 0, t[-1])

    def test_compressive_cubic_back(self):
        self.assertAlmostEqual(self.fit(-4.8e-3), -4.8e-3, delta=1e-6)

    def test_expansive_cubic_keeps_its_sign(self):
        self.assertAlmostEqual(self.fit(2.4e-3), 2.4e-3, delta=1e-6)

    def test_twice_the_amplitude_does_not_change_g3(self):
        self.assertAlmostEqual(self.fit(-4.8e-3, 0.09), -4.8e-3, delta=1e-6)

    def test_one_tone_missing_fails(self):
        t, v, i = cubic_record(3.7e-3, -4.8e-3, 0.05)
        with self.assertRaises(MeasureError):
            model.third_order_two_tone(t, 0 * v, i, 705e6, 715e6, 0, t[-1])


def transimpedance(freq, r_f, c_f, f_2):
    s = 2j * np.pi * np.asarray(freq)
    return r_f / ((1 + s * r_f * c_f) * (1 + s / (2 * np.pi * f_2)))


class ThirdOrder(unittest.TestCase):
    def test_compressive_cubic_back(self):
        t, v, i = cubic_record(14.8e-3, -0.0195, 0.1)
        g3 = model.third_order(t, v, i, 705e6, t[-1] - 10 / 705e6, t[-1])
        self.assertAlmostEqual(g3 / -0.0195, 1, delta=1e-3)

    def test_expansive_cubic_keeps_its_sign(self):
        t, v, i = cubic_record(14.8e-3, 0.0195, 0.1, phase=-2.0)
        self.assertGreater(model.third_order(t, v, i, 705e6, t[-1] - 10 / 705e6, t[-1]), 0)

    def test_twice_the_amplitude_does_not_change_g3(self):
        t, v, i = cubic_record(3.7e-3, -0.0048, 0.2)
        g3 = model.third_order(t, v, i, 705e6, t[-1] - 10 / 705e6, t[-1])
        self.assertAlmostEqual(g3 / -0.0048, 1, delta=1e-3)

    def test_no_input_fails(self):
        t, v, i = cubic_record(1e-3, 0, 0.1)
        with self.assertRaises(MeasureError):
            model.third_order(t, 0 * v, i, 705e6, t[-1] - 10 / 705e6, t[-1])


class TransimpedanceFit(unittest.TestCase):
    freq = np.logspace(5, 8, 61)

    def test_two_real_poles_back(self):
        z = transimpedance(self.freq, 2e3, 3.3e-12, 300e6)
        r_f, c_f, f_2, damping = model.transimpedance_fit(self.freq, z)
        self.assertAlmostEqual(r_f / 2e3, 1, delta=1e-4)
        self.assertAlmostEqual(c_f / 3.3e-12, 1, delta=1e-3)
        self.assertAlmostEqual(f_2 / 300e6, 1, delta=1e-2)
        self.assertGreater(damping, 1)

    def test_halved_capacitor_shows(self):
        z = transimpedance(self.freq, 1e3, 3.3e-12, 300e6)
        self.assertAlmostEqual(model.transimpedance_fit(self.freq, z)[1] / 3.3e-12, 1, delta=1e-3)

    def test_pole_pair_becomes_a_double_pole_with_the_same_sum(self):
        s = 2j * np.pi * self.freq
        a1, a2 = 7.3e-9, 1.466e-17
        z = 2e3 / (1 + a1 * s + a2 * s * s)
        r_f, c_f, f_2, damping = model.transimpedance_fit(self.freq, z)
        self.assertLess(damping, 1)
        self.assertAlmostEqual(r_f * c_f / (a1 / 2), 1, delta=1e-3)
        self.assertAlmostEqual(1 / (2 * np.pi * f_2) / (a1 / 2), 1, delta=1e-3)
        fitted = transimpedance(5e6, r_f, c_f, f_2)
        exact = 2e3 / (1 + a1 * 2j * np.pi * 5e6 + a2 * (2j * np.pi * 5e6) ** 2)
        self.assertLess(abs(20 * np.log10(abs(fitted) / abs(exact))), 0.02)

    def test_garbled_points_fail(self):
        z = transimpedance(self.freq, 2e3, 3.3e-12, 300e6)
        z[3] = np.nan
        with self.assertRaises(MeasureError):
            model.transimpedance_fit(self.freq, z)

    def test_too_few_points_fail(self):
        with self.assertRaises(MeasureError):
            model.transimpedance_fit(self.freq[:2], transimpedance(self.freq[:2], 2e3, 3.3e-12, 300e6))


class OutputLimit(unittest.TestCase):
    current = np.linspace(-1e-3, 1e-3, 401)

    def test_tanh_limit_and_knee(self):
        current = np.linspace(-1e-3, 1e-3, 4001)
        v = 0.6 * np.tanh(2e3 * current / 0.6)
        limit, knee = model.output_limit(current, v)
        self.assertAlmostEqual(limit, 0.6 * np.tanh(2 / 0.6), delta=1e-6)
        # tanh(x)/x = 0.99 at x = 0.1737
        self.assertAlmostEqual(knee / (0.6 * np.tanh(0.1737)), 1, delta=0.01)

    def test_lower_side_knee_is_kept_in_both_orders(self):
        soft = np.where(self.current > 0, 0.6, 0.3)
        v = soft * np.tanh(2e3 * self.current / soft)
        _, knee = model.output_limit(self.current, v)
        _, mirrored = model.output_limit(self.current, -v[::-1])
        self.assertAlmostEqual(knee / (0.3 * np.tanh(0.1737)), 1, delta=0.05)
        self.assertAlmostEqual(knee, mirrored, delta=1e-9)

    def test_linear_sweep_fails(self):
        with self.assertRaises(MeasureError):
            model.output_limit(self.current, 2e3 * self.current)

    def test_one_sided_sweep_fails(self):
        with self.assertRaises(MeasureError):
            model.output_limit(self.current[220:], np.tanh(self.current[220:]))


class Conversion(unittest.TestCase):
    i_rf = 1e-4

    def record(self, eta, step=None):
        """IF current plus a 20 ps spike at every LO edge whose height the IF modulates, as the charge that
        each edge moves does; on a time axis crowded at the edges as a simulator's is, or a uniform one."""
        if step:
            t = np.arange(0, 70e-9 + step / 2, step)
        else:
            coarse = np.arange(0, 70e-9 + 1e-12, 20e-12)
            edges = np.arange(0, 71e-9, 0.5 / 700e6)
            fine = (edges[:, None] + np.linspace(-10e-12, 10e-12, 21)[None, :]).ravel()
            t = np.unique(np.round(np.concatenate([coarse, fine[(fine >= 0) & (fine <= 70e-9)]]), 16))
        nearest = np.abs(t - np.round(t * 1400e6) / 1400e6)
        wave = np.cos(2 * np.pi * 20e6 * t + 0.3)
        spikes = 2e-3 * np.maximum(0, 1 - nearest / 10e-12) * (1 + 0.5 * wave)
        return t, eta * 2 / np.pi * self.i_rf * wave + spikes

    def test_eta_against_a_uniform_grid(self):
        for eta in (0.9, 0.45):
            t, i_if = self.record(eta)
            fine_t, fine_i = self.record(eta, step=0.1e-12)
            measured = model.eta(t, i_if, self.i_rf, 20e6, 20e-9, 70e-9)
            reference = model.eta(fine_t, fine_i, self.i_rf, 20e6, 20e-9, 70e-9)
            self.assertAlmostEqual(measured / reference, 1, delta=1e-3)
            # the spikes' own IF content: 20 fC a spike, 1400 MHz, half of it modulated
            self.assertAlmostEqual(reference - eta, 2e-14 * 1400e6 * 0.5 / (2 / np.pi * self.i_rf), delta=0.005)

    def test_least_squares_fit_would_misread_the_crowded_record(self):
        t, i_if = self.record(0.9)
        fitted = model.tones.fit(t, i_if, [20e6, 700e6, 720e6, 1400e6], 20e-9, 70e-9)[0][0]
        measured = model.eta(t, i_if, self.i_rf, 20e6, 20e-9, 70e-9)
        self.assertGreater(abs(fitted / (2 / np.pi * self.i_rf) / measured - 1), 0.05)

    def test_window_of_no_whole_period_fails(self):
        t, i_if = self.record(0.9)
        with self.assertRaises(MeasureError):
            model.eta(t, i_if, self.i_rf, 20e6, 30e-9, 70e-9)

    def test_no_rf_current_fails(self):
        t, i_if = self.record(0.9)
        with self.assertRaises(MeasureError):
            model.eta(t, i_if, 0, 20e6, 20e-9, 70e-9)


class TwoTone(unittest.TestCase):
    t = np.arange(0, 2.5e-6, 2e-9)

    def record(self, low_dbc, high_dbc):
        w = 2 * np.pi * self.t
        return (0.1 * np.cos(w * 5e6) + 0.1 * np.cos(w * 5.5e6 + 1)
                + 0.1 * 10 ** (low_dbc / 20) * np.cos(w * 4.5e6) + 0.1 * 10 ** (high_dbc / 20) * np.cos(w * 6e6))

    def test_worse_product_in_both_orders(self):
        for low, high in ((-52, -45), (-45, -52)):
            im3 = model.im3_dbc(self.t, self.record(low, high), 5e6, 5.5e6, 0.5e-6, 2.5e-6)
            self.assertAlmostEqual(im3, -45, delta=0.01)
            swapped = model.im3_dbc(self.t, self.record(low, high), 5.5e6, 5e6, 0.5e-6, 2.5e-6)
            self.assertAlmostEqual(swapped, -45, delta=0.01)

    def test_window_shorter_than_the_spacing_fails(self):
        with self.assertRaises(MeasureError):
            model.im3_dbc(self.t, self.record(-50, -50), 5e6, 5.5e6, 1.5e-6, 2.5e-6)

    def test_gain_of_a_known_tone(self):
        w = 2 * np.pi * 5e6 * self.t
        gain = model.gain_db(self.t, 0.01 * np.cos(w), 0.16 * np.cos(w - 0.4), 5e6, 0.5e-6, 2.5e-6)
        self.assertAlmostEqual(gain, 20 * math.log10(16), delta=1e-3)


if __name__ == "__main__":
    unittest.main()
