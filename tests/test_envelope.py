import math
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

from measure import envelope
from measure.wrdata import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
F = 5e6
WINDOW = 200e-9
STEP = 20e-9


def stepped_record(segments, span, dt=4e-9, amplitude=5e-3):
    """Source and output of a 5 MHz tone whose gain settles exponentially after each edge.

    segments: [(edge time, gain before, gain after, tau)], in time order.
    """
    t = np.arange(0, span, dt)
    gain = np.full_like(t, segments[0][1])
    for when, before, after, tau in segments:
        later = t >= when
        gain[later] = after + (before - after) * np.exp(-(t[later] - when) / tau)
    source = amplitude * np.sin(2 * np.pi * F * t)
    # the output carries a slow DC drift, as a settling common mode would
    output = gain * amplitude * np.sin(2 * np.pi * F * t + 0.7) + 0.02 * np.exp(-t / 2e-6)
    return t, source, output


def exact_rise(before, after, tau, band_db=0.5):
    """Time for after + (before - after) exp(-x/tau) to come within band_db of after, from below."""
    return tau * math.log((after - before) / (after * (1 - 10 ** (-band_db / 20))))


def exact_fall(before, after, tau, band_db=0.5):
    return tau * math.log((before - after) / (after * (10 ** (band_db / 20) - 1)))


class GainTrack(unittest.TestCase):
    def test_constant_gain_read_back(self):
        t, source, output = stepped_record([(1e-6, 12.0, 12.0, 1e-7)], 3e-6)
        _, gain = envelope.gain_track_db(t, source, output, F, WINDOW, STEP)
        self.assertLess(np.max(np.abs(gain - 20 * math.log10(12.0))), 0.01)

    def test_missing_tone_fails(self):
        t, source, output = stepped_record([(1e-6, 12.0, 12.0, 1e-7)], 3e-6)
        with self.assertRaises(MeasureError):
            envelope.gain_track_db(t, np.zeros_like(t), output, F, WINDOW, STEP)

    def test_sparse_or_garbled_samples_fail(self):
        t, source, output = stepped_record([(1e-6, 12.0, 12.0, 1e-7)], 3e-6)
        with self.assertRaises(MeasureError):
            envelope.tone_track(t[::20], source[::20], F, WINDOW, STEP)
        broken = output.copy()
        broken[100] = np.nan
        with self.assertRaises(MeasureError):
            envelope.tone_track(t, broken, F, WINDOW, STEP)
        with self.assertRaises(MeasureError):
            envelope.tone_track(t[::-1], output, F, WINDOW, STEP)

    def test_window_shorter_than_a_period_fails(self):
        t, source, _ = stepped_record([(1e-6, 12.0, 12.0, 1e-7)], 3e-6)
        with self.assertRaises(MeasureError):
            envelope.tone_track(t, source, F, 100e-9, STEP)


class Settling(unittest.TestCase):
    def settle_times(self, segments, span):
        t, source, output = stepped_record(segments, span)
        centres, gain = envelope.gain_track_db(t, source, output, F, WINDOW, STEP)
        stops = [s[0] for s in segments[1:]] + [span - WINDOW / 2]
        return [envelope.settle_after(centres, gain, s[0], stop, 0.5, 1e-6)[0] for s, stop in zip(segments, stops)]

    def test_known_rise_within_half_a_window(self):
        (found,) = self.settle_times([(1e-6, 10.0, 20.0, 0.3e-6)], 6e-6)
        expected = exact_rise(10.0, 20.0, 0.3e-6)   # 0.657 us
        self.assertAlmostEqual(found, expected, delta=WINDOW / 2)

    def test_edges_kept_apart_and_in_order(self):
        segments = [(1e-6, 10.0, 20.0, 0.2e-6), (6e-6, 20.0, 10.0, 0.5e-6)]
        rise, fall = self.settle_times(segments, 11e-6)
        self.assertAlmostEqual(rise, exact_rise(10.0, 20.0, 0.2e-6), delta=WINDOW / 2)    # 0.44 us
        self.assertAlmostEqual(fall, exact_fall(20.0, 10.0, 0.5e-6), delta=WINDOW / 2)    # 1.41 us

    def test_final_value_is_the_settled_gain(self):
        t, source, output = stepped_record([(1e-6, 10.0, 20.0, 0.2e-6)], 6e-6)
        centres, gain = envelope.gain_track_db(t, source, output, F, WINDOW, STEP)
        _, final = envelope.settle_after(centres, gain, 1e-6, 5.9e-6, 0.5, 1e-6)
        self.assertAlmostEqual(final, 20 * math.log10(20.0), delta=0.01)

    def test_unsettled_record_fails(self):
        t, source, output = stepped_record([(1e-6, 10.0, 20.0, 3e-6)], 5e-6)
        centres, gain = envelope.gain_track_db(t, source, output, F, WINDOW, STEP)
        with self.assertRaises(envelope.NotSettled):
            envelope.settle_after(centres, gain, 1e-6, 4.9e-6, 0.5, 1e-6)

    def test_dead_branch_is_not_a_working_gain(self):
        envelope.working(27.6, 28.16, 3.0)
        envelope.working(29.0, 28.16, 3.0)
        with self.assertRaises(envelope.NotWorking):
            envelope.working(-8.6, 28.16, 3.0)
        with self.assertRaises(envelope.NotWorking):
            envelope.working(34.2, 28.16, 3.0)
        with self.assertRaises(envelope.NotWorking):
            envelope.working(float("nan"), 28.16, 3.0)

    def test_worst_in_both_orders(self):
        self.assertEqual(envelope.worst([0.4e-6, 1.3e-6]), 1.3e-6)
        self.assertEqual(envelope.worst([1.3e-6, 0.4e-6]), 1.3e-6)
        with self.assertRaises(MeasureError):
            envelope.worst([])


class Edges(unittest.TestCase):
    def test_direction_and_time(self):
        t = np.linspace(0, 4e-6, 4001)
        wave = np.where((t > 1e-6) & (t < 3e-6), 1.2, 0.0)
        found = envelope.edges(t, wave, 0.6)
        self.assertEqual([d for _, d in found], [1, -1])
        self.assertAlmostEqual(found[0][0], 1e-6, delta=2e-9)
        self.assertAlmostEqual(found[1][0], 3e-6, delta=2e-9)


class CodestepPost(unittest.TestCase):
    def run_post(self, source):
        with tempfile.TemporaryDirectory() as folder:
            if source is not None:
                Path(folder, "cs.dat").write_bytes(source.read_bytes())
            env = dict(os.environ, SIGNOFF_DIR=folder, SIGNOFF_VDD="1.2")
            return subprocess.run([sys.executable, str(ROOT / "benches" / "post" / "codestep.py")], env=env,
                                  capture_output=True, text=True, cwd=ROOT)

    def test_missing_record_fails(self):
        result = self.run_post(None)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("code_settle_us", result.stdout)

    def test_garbled_record_fails(self):
        result = self.run_post(CASES / "wrdata_garbled.dat")
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("code_settle_us", result.stdout)


if __name__ == "__main__":
    unittest.main()
