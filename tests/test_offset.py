import math
import unittest

import numpy as np

from measure import offset
from measure.wrdata import MeasureError

T = np.arange(0, 230e-9, 5e-12)
W_IF = 2 * np.pi * 5e6
W_LO = 2 * np.pi * 700e6
W_RF = 2 * np.pi * 705e6


def record(dc=0.0, slope=0.0, leak_dm=0.0, leak_cm=0.0):
    """A code-11 record: the IF tone and LO ripple on a DC offset that may drift linearly (V per window),
    and LO leakage at the RF pins on top of the RF tone."""
    window = 200e-9
    centre = T[-1] - window / 2
    out = dc + slope * (T - centre) / window + 0.16 * np.cos(W_IF * T + 0.3) + 0.02 * np.sin(W_LO * T)
    rf = 0.01 * np.cos(W_RF * T)
    return {"time": T, "v(ifp)": 0.3 + out / 2, "v(ifn)": 0.3 - out / 2,
            "v(rfp)": rf / 2 + leak_dm / 2 * np.sin(W_LO * T) + leak_cm * np.cos(W_LO * T),
            "v(rfn)": -rf / 2 - leak_dm / 2 * np.sin(W_LO * T) + leak_cm * np.cos(W_LO * T)}


class Drift(unittest.TestCase):
    def test_settled_record_has_no_drift(self):
        self.assertAlmostEqual(offset.drift_mv(record(dc=4e-3)), 0.0, delta=0.01)

    def test_known_drift_and_its_sign(self):
        self.assertAlmostEqual(offset.drift_mv(record(dc=4e-3, slope=2e-3)), 2.0, delta=0.02)
        self.assertAlmostEqual(offset.drift_mv(record(dc=4e-3, slope=-1e-3)), -1.0, delta=0.02)

    def test_offset_under_a_drift_is_its_mean(self):
        self.assertAlmostEqual(offset.if_offset_mv(record(dc=-3e-3, slope=2e-3)), -3.0, delta=0.02)

    def test_short_record_fails(self):
        data = {name: value[T < 150e-9] for name, value in record().items()}
        with self.assertRaises(MeasureError):
            offset.drift_mv(data)

    def test_missing_column_fails(self):
        data = record()
        del data["v(ifn)"]
        with self.assertRaises(MeasureError):
            offset.drift_mv(data)


class LoLeak(unittest.TestCase):
    def test_known_differential_and_common_mode(self):
        dm, cm = offset.lo_leak_mv(record(leak_dm=2e-3, leak_cm=0.5e-3))
        self.assertAlmostEqual(dm, 2.0, delta=0.01)
        self.assertAlmostEqual(cm, 0.5, delta=0.01)

    def test_no_leak_reads_zero_beside_the_rf_tone(self):
        dm, cm = offset.lo_leak_mv(record())
        self.assertAlmostEqual(dm, 0.0, delta=0.01)
        self.assertAlmostEqual(cm, 0.0, delta=0.01)

    def test_missing_pin_fails(self):
        data = record()
        del data["v(rfp)"]
        with self.assertRaises(MeasureError):
            offset.lo_leak_mv(data)


class NoiseGainAndSplit(unittest.TestCase):
    def test_noise_gain_size_and_sign(self):
        self.assertAlmostEqual(offset.noise_gain(1.0, 13.0, 2.0), 6.0)
        self.assertAlmostEqual(offset.noise_gain(1.0, -11.0, 2.0), -6.0)

    def test_noise_gain_refuses_garbage(self):
        with self.assertRaises(MeasureError):
            offset.noise_gain(1.0, 2.0, 0.0)
        with self.assertRaises(MeasureError):
            offset.noise_gain(1.0, float("nan"), 2.0)
        with self.assertRaises(MeasureError):
            offset.noise_gain(1.0, None, 2.0)

    def test_split_adds_up(self):
        parts = offset.split(running_mv=7.0, ota_os_mv=1.0, gain=6.0, held_mv=6.5, quiet_mv=6.8)
        self.assertAlmostEqual(parts["ota"], 6.0)
        self.assertAlmostEqual(parts["switches"], 0.5)
        self.assertAlmostEqual(parts["pins"], 0.5)
        self.assertAlmostEqual(parts["lo"], 0.3)
        self.assertAlmostEqual(parts["rf"], 0.2)
        self.assertAlmostEqual(parts["ota"] + parts["switches"] + parts["pins"], 7.0)

    def test_split_sign_follows_the_ota(self):
        parts = offset.split(running_mv=-7.0, ota_os_mv=-1.0, gain=6.0)
        self.assertAlmostEqual(parts["ota"], -6.0)
        self.assertAlmostEqual(parts["rest"], -1.0)

    def test_split_refuses_garbage(self):
        with self.assertRaises(MeasureError):
            offset.split(running_mv=float("inf"), ota_os_mv=1.0, gain=6.0)
        with self.assertRaises(MeasureError):
            offset.split(running_mv=1.0, ota_os_mv=1.0, gain=6.0, quiet_mv=1.0)


class GroupsAndStatistics(unittest.TestCase):
    def test_group_share_from_a_quarter(self):
        # a 2 mV share of 3 mV: the scaled run keeps 0.5 mV of it
        self.assertAlmostEqual(offset.group_share(3.0, 1.5), 2.0)
        self.assertAlmostEqual(offset.group_share(-3.0, -1.5), -2.0)

    def test_group_share_refuses_garbage(self):
        with self.assertRaises(MeasureError):
            offset.group_share(1.0, 0.5, factor=1.0)
        with self.assertRaises(MeasureError):
            offset.group_share(1.0, "0.5")

    def test_statistics_known_answer(self):
        mean, sigma, low, high = offset.statistics([1.0, 3.0, 5.0])
        self.assertAlmostEqual(mean, 3.0)
        self.assertAlmostEqual(sigma, 2.0)
        self.assertAlmostEqual(low, -3.0)
        self.assertAlmostEqual(high, 9.0)

    def test_statistics_refuses_garbage(self):
        with self.assertRaises(MeasureError):
            offset.statistics([1.0])
        with self.assertRaises(MeasureError):
            offset.statistics([1.0, math.nan])

    def test_explained_share(self):
        total = [1.0, 3.0, 5.0, 7.0]
        self.assertAlmostEqual(offset.explained(total, total), 1.0)
        self.assertAlmostEqual(offset.explained(total, [0.0, 0.0, 0.0, 0.0]), 0.0)
        # half the spread is a quarter of the variance: the other half explains 3/4
        self.assertAlmostEqual(offset.explained(total, [0.5, 1.5, 2.5, 3.5]), 0.75)
        with self.assertRaises(MeasureError):
            offset.explained(total, [1.0])


class Windows(unittest.TestCase):
    def test_each_window_reads_its_own_level(self):
        t = np.arange(0, 830e-9, 5e-12)
        level = np.where(t < 230e-9, 2e-3, np.where(t < 430e-9, 4e-3, -1e-3))
        out = level + 0.16 * np.cos(W_IF * t) + 0.02 * np.sin(W_LO * t)
        data = {"time": t, "v(ifp)": 0.3 + out / 2, "v(ifn)": 0.3 - out / 2}
        values = offset.windows_mv(data, 30e-9)
        self.assertEqual(len(values), 4)
        for value, want in zip(values, (2.0, 4.0, -1.0, -1.0)):
            self.assertAlmostEqual(value, want, delta=0.02)

    def test_no_whole_window_fails(self):
        t = np.arange(0, 150e-9, 5e-12)
        data = {"time": t, "v(ifp)": np.zeros_like(t), "v(ifn)": np.zeros_like(t)}
        with self.assertRaises(MeasureError):
            offset.windows_mv(data, 30e-9)


class Line(unittest.TestCase):
    def test_known_slope_and_sign(self):
        slope, intercept = offset.fit_line([-1.0, 0.0, 1.0, 2.0], [-3.5, 1.0, 5.5, 10.0])
        self.assertAlmostEqual(slope, 4.5)
        self.assertAlmostEqual(intercept, 1.0)
        slope, _ = offset.fit_line([-1.0, 0.0, 1.0], [2.0, 0.0, -2.0])
        self.assertAlmostEqual(slope, -2.0)

    def test_line_refuses_garbage(self):
        with self.assertRaises(MeasureError):
            offset.fit_line([1.0, 1.0], [0.0, 1.0])
        with self.assertRaises(MeasureError):
            offset.fit_line([1.0, 2.0], [0.0])
        with self.assertRaises(MeasureError):
            offset.fit_line([1.0, 2.0], [0.0, math.inf])
