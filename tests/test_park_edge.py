import importlib.util
import unittest
from pathlib import Path

import numpy as np

from measure.wrdata import MeasureError

SPEC = importlib.util.spec_from_file_location(
    "startup_post", Path(__file__).resolve().parents[1] / "benches/post/startup.py")
startup = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(startup)

T = np.linspace(0, 100e-6, 100001)


def park(*falls, wiggle=False):
    level = np.full_like(T, 1.32)
    for start in falls:
        ramp = np.clip((T - start) / 100e-9, 0, 1)
        level = np.minimum(level, 1.32 * (1 - ramp) + 1.32 * (T < start))
    if wiggle:
        # a kick that carries the pin back over mid-rail halfway down its edge
        level = level + 0.15 * np.exp(-((T - falls[0] - 60e-9) / 3e-9) ** 2)
    return {"time": T, "v(park)": level}


class ParkEdge(unittest.TestCase):
    def test_known_fall(self):
        self.assertAlmostEqual(startup.park_edge(park(50e-6)), 50.05e-6, delta=2e-9)

    def test_wiggle_across_mid_rail_counts_once(self):
        self.assertAlmostEqual(startup.park_edge(park(50e-6, wiggle=True)), 50.05e-6, delta=2e-9)

    def test_two_falls_fail(self):
        data = park(20e-6)
        data["v(park)"] = np.where((T > 30e-6) & (T < 40e-6), 1.32, data["v(park)"])
        with self.assertRaises(MeasureError):
            startup.park_edge(data)

    def test_no_fall_fails(self):
        with self.assertRaises(MeasureError):
            startup.park_edge({"time": T, "v(park)": np.full_like(T, 1.2)})


if __name__ == "__main__":
    unittest.main()


class BoundedSettle(unittest.TestCase):
    def test_settling_wave_reads_its_time(self):
        wave = 1 - np.exp(-(T - 10e-6).clip(0) / 1e-6)
        # within 1% of the final value 4.6 time constants after the step
        self.assertAlmostEqual(startup.bounded_settle(T, wave, 10e-6, 0.01), 4.6e-6, delta=0.1e-6)

    def test_wave_still_moving_reads_the_whole_window(self):
        creep = T / T[-1]
        self.assertAlmostEqual(startup.bounded_settle(T, creep, 20e-6, 0.001), 80e-6, delta=1e-9)

    def test_garbled_waveform_still_fails(self):
        with self.assertRaises(MeasureError):
            startup.bounded_settle(T[::-1], T, 20e-6, 0.01)
