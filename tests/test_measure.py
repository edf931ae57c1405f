import unittest
from pathlib import Path

import numpy as np

from measure import ac, settle, tones, wrdata
from measure.wrdata import MeasureError

CASES = Path(__file__).resolve().parent / "cases"


def branch_waveform(step=5e-12, span=400e-9, jitter=0.0):
    """RF tones at 700 and 705 MHz, an IF tone at 5 MHz and a DC offset, as a converter output might carry."""
    t = np.arange(0, span, step)
    if jitter:
        t = t + np.random.default_rng(7).uniform(0, jitter, len(t))
        t = np.sort(t)
    v = 0.3 + 0.120 * np.cos(2 * np.pi * 5e6 * t + 0.4) + 0.015 * np.sin(2 * np.pi * 700e6 * t) \
        + 0.008 * np.cos(2 * np.pi * 705e6 * t - 1.1)
    return t, v


class ToneFit(unittest.TestCase):
    def test_three_tones_back_within_0p1_percent(self):
        t, v = branch_waveform()
        (a_if, p_if), (a_lo, _), (a_rf, p_rf) = tones.fit(t, v, [5e6, 700e6, 705e6], 200e-9, 400e-9)
        self.assertAlmostEqual(a_if / 0.120, 1, delta=1e-3)
        self.assertAlmostEqual(a_lo / 0.015, 1, delta=1e-3)
        self.assertAlmostEqual(a_rf / 0.008, 1, delta=1e-3)
        self.assertAlmostEqual(p_if, 0.4, delta=1e-3)
        self.assertAlmostEqual(p_rf, -1.1, delta=1e-3)

    def test_uneven_time_steps(self):
        t, v = branch_waveform(step=4e-12, jitter=3e-12)
        a_if = tones.amplitude(t, v, 5e6, [700e6, 705e6], 200e-9, 400e-9)
        self.assertAlmostEqual(a_if / 0.120, 1, delta=1e-3)

    def test_sign_of_a_swapped_tone_shows_in_phase(self):
        t = np.arange(0, 400e-9, 10e-12)
        plus = tones.fit(t, np.sin(2 * np.pi * 5e6 * t), [5e6])[0][1]
        minus = tones.fit(t, -np.sin(2 * np.pi * 5e6 * t), [5e6])[0][1]
        self.assertAlmostEqual(abs(plus - minus), np.pi, delta=1e-6)

    def test_window_too_short_for_the_tones_fails(self):
        t, v = branch_waveform(span=100e-9)
        with self.assertRaises(MeasureError):
            tones.fit(t, v, [700e6, 705e6])

    def test_short_window_with_every_tone_named(self):
        t, v = branch_waveform()
        (a_if, p_if), (a_lo, _), (a_rf, p_rf) = tones.fit(t, v, [5e6, 700e6, 705e6], 60e-9, 100e-9,
                                                          whole_periods=False)
        self.assertAlmostEqual(a_if / 0.120, 1, delta=1e-4)
        self.assertAlmostEqual(a_lo / 0.015, 1, delta=1e-4)
        self.assertAlmostEqual(a_rf / 0.008, 1, delta=1e-4)
        self.assertAlmostEqual(p_if, 0.4, delta=1e-4)
        self.assertAlmostEqual(tones.level(t, v, [5e6, 700e6, 705e6], 60e-9, 100e-9, whole_periods=False), 0.3,
                               delta=1e-5)

    def test_short_window_refused_unless_asked(self):
        t, v = branch_waveform()
        with self.assertRaises(MeasureError):
            tones.fit(t, v, [5e6, 700e6, 705e6], 60e-9, 100e-9)

    def test_window_too_short_to_separate_fails(self):
        t, v = branch_waveform()
        with self.assertRaises(MeasureError):
            tones.fit(t, v, [5e6, 700e6, 705e6], 60e-9, 65e-9, whole_periods=False)

    def test_tone_named_twice_fails(self):
        t, v = branch_waveform()
        with self.assertRaises(MeasureError):
            tones.fit(t, v, [5e6, 705e6, 705e6], 200e-9, 400e-9)

    def test_sparse_samples_fail(self):
        t = np.arange(0, 400e-9, 1e-9)
        with self.assertRaises(MeasureError):
            tones.fit(t, np.zeros_like(t), [705e6])

    def test_time_not_increasing_fails(self):
        t, v = branch_waveform()
        with self.assertRaises(MeasureError):
            tones.fit(t[::-1], v, [5e6])


class BandEdge(unittest.TestCase):
    def bandpass(self, f_low, f_high, gain):
        f = np.logspace(4, 9, 801)
        s = 1j * f
        return f, gain * (s / f_low) / (1 + s / f_low) / (1 + s / f_high)

    def exact_edge(self, f_low, f_high):
        f = np.logspace(4, 9, 400001)
        mag = np.abs((1j * f / f_low) / (1 + 1j * f / f_low) / (1 + 1j * f / f_high))
        peak = np.argmax(mag)
        return f[peak + np.argmax(mag[peak:] < mag[peak] / np.sqrt(2))]

    def test_known_band_pass(self):
        f, h = self.bandpass(1e6, 24e6, 16.0)
        self.assertAlmostEqual(ac.upper_3db(f, h) / self.exact_edge(1e6, 24e6), 1, delta=0.005)

    def test_edge_taken_from_maximum_not_low_end(self):
        f = np.logspace(4, 9, 801)
        s = 1j * f
        # a pole pair peaking 6 dB at 10 MHz: the low end is 6 dB under the maximum
        h = 1 / (1 + s / (10e6 * 4) - (f / 10e6) ** 2)
        edge = ac.upper_3db(f, h)
        dense = np.logspace(4, 9, 400001)
        mag = np.abs(1 / (1 + 1j * dense / (10e6 * 4) - (dense / 10e6) ** 2))
        peak = np.argmax(mag)
        exact = dense[peak + np.argmax(mag[peak:] < mag[peak] / np.sqrt(2))]
        self.assertAlmostEqual(edge / exact, 1, delta=0.005)

    def test_no_fall_fails(self):
        f = np.logspace(4, 9, 101)
        with self.assertRaises(MeasureError):
            ac.upper_3db(f, np.ones_like(f))

    def test_factor_two_in_bandwidth_shows(self):
        f, h1 = self.bandpass(1e3, 20e6, 10.0)
        _, h2 = self.bandpass(1e3, 40e6, 10.0)
        self.assertAlmostEqual(ac.upper_3db(f, h2) / ac.upper_3db(f, h1), 2, delta=0.05)


class PhaseMargin(unittest.TestCase):
    def two_pole(self, a0, p1, p2):
        f = np.logspace(3, 11, 1601)
        s = 1j * f
        return f, a0 / (1 + s / p1) / (1 + s / p2)

    def exact(self, a0, p1, p2):
        f = np.logspace(3, 11, 200001)
        mag = np.abs(a0 / (1 + 1j * f / p1) / (1 + 1j * f / p2))
        fu = f[np.argmin(np.abs(mag - 1))]
        return 180 - np.degrees(np.arctan(fu / p1) + np.arctan(fu / p2)), fu

    def test_known_two_pole_loop(self):
        f, t = self.two_pole(1000, 1e5, 200e6)
        pm, fu = ac.phase_margin(f, t)
        pm_exact, fu_exact = self.exact(1000, 1e5, 200e6)
        self.assertAlmostEqual(pm, pm_exact, delta=0.5)
        self.assertAlmostEqual(fu / fu_exact, 1, delta=0.01)

    def test_lower_second_pole_gives_lower_margin(self):
        f, t1 = self.two_pole(1000, 1e5, 400e6)
        _, t2 = self.two_pole(1000, 1e5, 50e6)
        self.assertGreater(ac.phase_margin(f, t1)[0], ac.phase_margin(f, t2)[0] + 20)

    def test_inverted_loop_is_not_a_margin(self):
        f, t = self.two_pole(1000, 1e5, 200e6)
        pm_pos, _ = ac.phase_margin(f, t)
        pm_neg, _ = ac.phase_margin(f, -t)
        self.assertAlmostEqual(abs(pm_pos - pm_neg), 180, delta=0.5)

    def test_gain_below_one_fails(self):
        f, t = self.two_pole(0.5, 1e5, 200e6)
        with self.assertRaises(MeasureError):
            ac.phase_margin(f, t)


class Settling(unittest.TestCase):
    def test_first_order_settling(self):
        t = np.linspace(0, 50e-6, 50001)
        v = 1 - np.exp(-t / 1e-6)
        tau_at_1pct = -np.log(0.01) * 1e-6
        value, final = settle.settle_time(t, v, 0.0, 0.01, 5e-6)
        self.assertAlmostEqual(value / tau_at_1pct, 1, delta=0.01)
        self.assertAlmostEqual(final, 1, delta=1e-6)

    def test_late_excursion_counts_in_either_order(self):
        t = np.linspace(0, 40e-6, 40001)
        base = np.ones_like(t)
        early, late = base.copy(), base.copy()
        early[(t > 2e-6) & (t < 3e-6)] = 1.5
        late[(t > 9e-6) & (t < 10e-6)] = 1.2
        both_a = np.where(early != 1, early, late)
        both_b = np.where(late != 1, late, early)
        for wave in (both_a, both_b):
            value, _ = settle.settle_time(t, wave, 0.0, 0.05, 5e-6)
            self.assertAlmostEqual(value, 10e-6, delta=0.01e-6)

    def test_unsettled_end_fails(self):
        t = np.linspace(0, 10e-6, 1001)
        with self.assertRaises(MeasureError):
            settle.settle_time(t, np.sin(2 * np.pi * 1e6 * t), 0.0, 0.01, 2e-6)


class Reader(unittest.TestCase):
    def test_good_file(self):
        data = wrdata.read(CASES / "wrdata_good.dat", ["time", "v(ifp)"])
        self.assertEqual(len(data["time"]), 3)
        self.assertAlmostEqual(data["v(ifn)"][2], 0.28)

    def test_garbled_cut_nan_and_missing_fail(self):
        for name in ("wrdata_garbled.dat", "wrdata_cut.dat", "wrdata_nan.dat", "no_such_file.dat"):
            with self.subTest(name=name), self.assertRaises(MeasureError):
                wrdata.read(CASES / name)

    def test_missing_column_fails(self):
        with self.assertRaises(MeasureError):
            wrdata.read(CASES / "wrdata_good.dat", ["v(rfp)"])


if __name__ == "__main__":
    unittest.main()


class Waveform(unittest.TestCase):
    def test_checked_waveform_comes_back_as_floats(self):
        time, value = wrdata.waveform([0, 1, 2], [1, 2, 3])
        self.assertEqual(time.dtype, np.float64)
        self.assertEqual(list(value), [1.0, 2.0, 3.0])

    def test_shape_order_and_length_fail(self):
        for time, value in (([0, 1, 2], [1, 2]), ([0, 2, 1], [1, 2, 3]), ([0], [1])):
            with self.assertRaises(MeasureError):
                wrdata.waveform(time, value)
