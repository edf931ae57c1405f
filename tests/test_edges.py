import unittest

import numpy as np

from measure import edges
from measure.wrdata import MeasureError

VDD = 1.2
RAMP = 40e-12


def ramp(t, start):
    return np.clip((t - start) / RAMP, 0, 1)


def pair(skews, step=1e-12):
    """ga falls at 0.3 ns and rises at 1.3 ns less the second skew; gb rises at 0.3 ns less the first and falls at 1.3 ns."""
    t = np.arange(0, 2e-9, step)
    ga = VDD * (1 - ramp(t, 0.3e-9) + ramp(t, 1.3e-9 - skews[1]))
    gb = VDD * (ramp(t, 0.3e-9 - skews[0]) - ramp(t, 1.3e-9))
    return t, ga, gb


class Overlap(unittest.TestCase):
    def test_known_overlap_above_threshold(self):
        # above 0.75 VDD, ramps of 40 ps meet for skew - 2 * 0.25 * 40 ps
        t, ga, gb = pair([30e-12, 30e-12])
        found = edges.overlap_at(t, ga, gb, 0.75 * VDD, [0.2e-9, 1.2e-9], 0.7e-9)
        for value in found:
            self.assertAlmostEqual(value * 1e12, 10.0, delta=0.2)

    def test_unequal_crossings_in_both_orders(self):
        for skews, low in (([30e-12, 50e-12], 0), ([50e-12, 30e-12], 1)):
            t, ga, gb = pair(skews)
            found = edges.overlap_at(t, ga, gb, 0.75 * VDD, [0.2e-9, 1.2e-9], 0.7e-9)
            self.assertAlmostEqual(min(found) * 1e12, 10.0, delta=0.2)
            self.assertEqual(int(np.argmin(found)), low)
            self.assertAlmostEqual(max(found) * 1e12, 30.0, delta=0.2)

    def test_late_make_is_a_gap_not_an_overlap(self):
        # gb rises 10 ps after ga starts to fall: below 0.75 VDD both for 10 + 20 ps
        t, ga, gb = pair([-10e-12, 30e-12])
        self.assertEqual(edges.overlap_at(t, ga, gb, 0.75 * VDD, [0.2e-9], 0.7e-9), [0.0])
        gap = edges.gap_at(t, ga, gb, 0.75 * VDD, [0.2e-9, 1.2e-9], 0.7e-9)
        self.assertAlmostEqual(gap[0] * 1e12, 30.0, delta=0.2)
        self.assertEqual(gap[1], 0.0)


def running(skews, period=400e-12, step=0.5e-12):
    """LO square wave of the period from 0.25 period; ga follows it and gb its complement, each
    rising the first skew after a crossing and falling the second skew after it."""
    t = np.arange(0, 4e-9, step)
    lo = np.where(((t - 0.25 * period) % period) < 0.5 * period, 1.0, -1.0)
    lo[t < 0.25 * period] = -1.0
    crossings = np.arange(0.25 * period, t[-1], 0.5 * period)
    ga = np.zeros_like(t)
    gb = np.full_like(t, VDD)
    for k, c in enumerate(crossings):
        rise, fall = (ga, gb) if k % 2 == 0 else (gb, ga)
        late = t >= c
        rise[late] = VDD * ramp(t[late], c + skews[0])
        fall[late] = VDD * (1 - ramp(t[late], c + skews[1]))
    return t, ga, gb, lo


class Running(unittest.TestCase):
    def test_known_overlap_at_every_crossing(self):
        # the falling gate starts 40 ps after the rising one: above 0.75 VDD for 40 - 2 * 0.25 * 40 ps
        t, ga, gb, lo = running([10e-12, 50e-12])
        found = edges.running_overlap(t, ga, gb, lo, 0.75 * VDD, 400e-12, 300e-12, 6)
        self.assertGreaterEqual(len(found), 6)
        for value in found:
            self.assertAlmostEqual(value * 1e12, 20.0, delta=0.5)

    def test_gap_reads_zero(self):
        t, ga, gb, lo = running([50e-12, 10e-12])
        found = edges.running_overlap(t, ga, gb, lo, 0.75 * VDD, 400e-12, 300e-12, 6)
        self.assertEqual(max(found), 0.0)

    def test_late_response_lands_in_its_own_window(self):
        # a response 120 to 190 ps after the crossing still counts once per crossing at a 400 ps period
        t, ga, gb, lo = running([120e-12, 150e-12])
        found = edges.running_overlap(t, ga, gb, lo, 0.75 * VDD, 400e-12, 300e-12, 6)
        for value in found:
            self.assertAlmostEqual(value * 1e12, 10.0, delta=0.5)

    def test_too_few_crossings_fails(self):
        t, ga, gb, lo = running([10e-12, 50e-12])
        with self.assertRaises(MeasureError):
            edges.running_overlap(t, ga, gb, lo, 0.75 * VDD, 400e-12, 3.5e-9, 6)


class Crossings(unittest.TestCase):
    def test_both_directions(self):
        t = np.linspace(0, 1, 1001)
        found = edges.crossings(t, np.sin(2 * np.pi * 2 * t), 0.5)
        self.assertEqual(len(found), 4)
        self.assertAlmostEqual(found[0], np.arcsin(0.5) / (4 * np.pi), delta=1e-4)


class BadInput(unittest.TestCase):
    def test_time_not_increasing_fails(self):
        t, ga, gb = pair([30e-12, 30e-12])
        t[50] = t[49]
        with self.assertRaises(MeasureError):
            edges.overlap_at(t, ga, gb, 0.75 * VDD, [0.2e-9], 0.7e-9)

    def test_lengths_differ_fails(self):
        t, ga, gb = pair([30e-12, 30e-12])
        with self.assertRaises(MeasureError):
            edges.gap_at(t, ga[:-1], gb[:-1], 0.75 * VDD, [0.2e-9], 0.7e-9)


if __name__ == "__main__":
    unittest.main()
