import cmath
import math
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

import numpy as np

from measure import noise
from measure.wrdata import MeasureError

CASES = Path(__file__).resolve().parent / "cases"
K_T = 1.380649e-23 * 300.15


def run_network():
    with tempfile.TemporaryDirectory() as folder:
        shutil.copy(CASES / "noise_network.sp", folder)
        proc = subprocess.run(["ngspice", "-b", "noise_network.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=60)
        out = Path(folder) / "noise_network.txt"
        if proc.returncode != 0 or not out.exists():
            raise RuntimeError(f"ngspice failed: {proc.stdout[-500:]}{proc.stderr[-500:]}")
        return out.read_text()


class ResistorNetwork(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.values = noise.parse(run_network())

    def test_groups_match_thermal_noise(self):
        # each resistor's noise current into the parallel combination at the I node; the shared
        # reference counts with the Gm, the Q branch's resistors (on another node) with neither
        r_out = 1 / (1 / 1e3 + 1 / 4e3 + 1 / 2e3 + 1 / 1e6)
        v_gm = math.sqrt(4 * K_T / 1e3 + 4 * K_T / 2e3) * r_out
        v_tia = math.sqrt(4 * K_T / 4e3) * r_out
        found = noise.groups(self.values)
        self.assertAlmostEqual(found["gm"] / v_gm, 1, delta=0.01)
        self.assertAlmostEqual(found["tia"] / v_tia, 1, delta=0.01)
        self.assertLess(found["other"], 0.01 * v_tia)
        vn, gm_side, tia_side = noise.estimate(self.values, self.values, 4.0, 2.0)
        self.assertAlmostEqual(gm_side / (math.pi / 2 * v_gm / 2.0), 1, delta=0.01)
        self.assertAlmostEqual(tia_side / (v_tia / (2 / math.pi * 4.0)), 1, delta=0.01)
        self.assertAlmostEqual(vn, math.hypot(gm_side, tia_side), delta=1e-15)

    def test_gains_in_either_order_move_the_right_group(self):
        _, gm_a, tia_a = noise.estimate(self.values, self.values, 4.0, 2.0)
        _, gm_b, tia_b = noise.estimate(self.values, self.values, 2.0, 4.0)
        self.assertAlmostEqual(gm_a / gm_b, 2, delta=1e-9)
        self.assertAlmostEqual(tia_b / tia_a, 2, delta=1e-9)

    def test_missing_total_fails(self):
        values = dict(self.values)
        del values["onoise_spectrum"]
        with self.assertRaises(MeasureError):
            noise.groups(values)

    def test_dropped_device_fails(self):
        values = {k: v for k, v in self.values.items() if "xgm" not in k}
        with self.assertRaises(MeasureError):
            noise.groups(values)

    def test_non_positive_gain_fails(self):
        with self.assertRaises(MeasureError):
            noise.estimate(self.values, self.values, 0.0, 2.0)

    def test_garbled_value_fails(self):
        with self.assertRaises(MeasureError):
            noise.parse("onoise_spectrum = 1.2e-9\nonoise_r1 = 3.1x-10\n")


def drive_record(g=1.2e-3, c=2e-12, freq=5e6, amplitude=5e-3, span=260e-9, step=20e-12):
    """A 5 MHz drive across 1/g in parallel with c, with 20 ps current spikes at each LO edge."""
    edges = np.arange(0, span, 1 / 700e6)
    t = np.sort(np.concatenate([np.arange(0, span, step), edges + 1e-13, edges + 10e-12, edges + 20e-12]))
    t = t[np.concatenate([[True], np.diff(t) > 1e-14])]
    w = 2 * np.pi * freq
    v = 0.3 + amplitude * np.sin(w * t)
    i = g * amplitude * np.sin(w * t) + c * amplitude * w * np.cos(w * t) + 1e-6
    since = (t % (1 / 700e6)) * 1e12
    i = i + 2e-4 * np.clip(1 - np.abs(since - 10) / 10, 0, None)
    return t, v, i


class Admittance(unittest.TestCase):
    def test_known_conductance_and_capacitance(self):
        t, v, i = drive_record()
        y = noise.admittance(t, v, i, 5e6, 50e-9, 250e-9)
        self.assertAlmostEqual(y.real / 1.2e-3, 1, delta=0.01)
        self.assertAlmostEqual(y.imag / (2 * np.pi * 5e6 * 2e-12), 1, delta=0.01)

    def test_phasor_amplitude_and_sign(self):
        t = np.arange(0, 1.0005e-6, 1e-9)
        p = noise.phasor(t, 0.2 * np.cos(2 * np.pi * 1e6 * t + 0.5), 1e6, 0, 1e-6)
        self.assertAlmostEqual(abs(p), 0.2, delta=0.2 * 0.01)
        self.assertAlmostEqual(cmath.phase(p), 0.5, delta=0.02)
        q = noise.phasor(t, -0.2 * np.cos(2 * np.pi * 1e6 * t + 0.5), 1e6, 0, 1e-6)
        self.assertAlmostEqual(abs(p + q), 0, delta=1e-3)

    def test_part_period_window_fails(self):
        t, v, i = drive_record()
        with self.assertRaises(MeasureError):
            noise.admittance(t, v, i, 5e6, 50e-9, 230e-9)

    def test_window_past_the_record_fails(self):
        t, v, i = drive_record()
        with self.assertRaises(MeasureError):
            noise.admittance(t, v, i, 5e6, 100e-9, 300e-9)

    def test_no_drive_fails(self):
        t, v, i = drive_record(amplitude=0.0)
        with self.assertRaises(MeasureError):
            noise.admittance(t, v, i, 5e6, 50e-9, 250e-9)

    def test_garbled_time_fails(self):
        t, v, i = drive_record()
        t[100] = t[99]
        with self.assertRaises(MeasureError):
            noise.admittance(t, v, i, 5e6, 50e-9, 250e-9)


class Equivalent(unittest.TestCase):
    def test_difference_of_switching_and_parked(self):
        y = noise.equivalent(complex(1.2e-3, -1e-5), complex(1.2e-4, 1.6e-4))
        self.assertAlmostEqual(y.real, 1.08e-3, delta=1e-9)
        self.assertAlmostEqual(y.imag, -1.7e-4, delta=1e-9)

    def test_swapped_order_fails(self):
        with self.assertRaises(MeasureError):
            noise.equivalent(complex(1.2e-4, 1.6e-4), complex(1.2e-3, -1e-5))


class NoiseGain(unittest.TestCase):
    @staticmethod
    def probe(a, beta):
        """Voltages of a 1 V series probe run for an OTA of gain a and a feedback factor beta."""
        v_out = -a * beta / (1 + a * beta)
        v_far = v_out + 1
        return v_out, -beta * v_far, v_far

    def test_known_loop(self):
        a, beta = complex(-300, -1500), 0.18 - 0.02j
        self.assertAlmostEqual(noise.noise_gain(*self.probe(a, beta)) / abs(a / (1 + a * beta)), 1, delta=1e-9)
        self.assertAlmostEqual(noise.noise_gain(*self.probe(2000, 0.5)), 2000 / 1001, delta=1e-9)

    def test_larger_source_conductance_gives_larger_gain(self):
        low = noise.noise_gain(*self.probe(2000, 0.5))
        high = noise.noise_gain(*self.probe(2000, 0.1))
        self.assertGreater(high, 4 * low)
        self.assertLess(noise.noise_gain(*self.probe(2000, 0.5)), high)

    def test_swapped_sign_of_feedback_shows(self):
        right = noise.noise_gain(*self.probe(30, 0.1))
        v_out, v_in, v_far = self.probe(30, 0.1)
        wrong = noise.noise_gain(v_out, v_in, -v_far)
        self.assertGreater(abs(wrong / right - 1), 0.5)

    def test_dead_probe_fails(self):
        with self.assertRaises(MeasureError):
            noise.noise_gain(0.0, 0.0, 0.0)


if __name__ == "__main__":
    unittest.main()
