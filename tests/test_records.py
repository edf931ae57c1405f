import importlib.util
import math
import unittest
from pathlib import Path

import numpy as np

from measure import records
from measure.wrdata import MeasureError

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("model_bench_records", ROOT / "benches/model/run.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

F_LO = 700e6


def twotone_record(pins=0.044, out=0.08, im3_low=-50.0, im3_high=-56.0, span=2e-6, step=25e-12):
    """Pins with two RF tones, the IF with two tones, their third-order products and LO feedthrough."""
    t = np.arange(0, span + 30e-9, step)
    w = lambda f: 2 * np.pi * f * t  # noqa: E731
    rf = pins * np.cos(w(705e6) + 0.3) + pins * np.cos(w(705.5e6) - 1.1)
    tone = lambda db: out * 10 ** (db / 20)  # noqa: E731
    ifd = (out * np.cos(w(5e6) + 0.2) + out * np.cos(w(5.5e6) + 1.4) + tone(im3_low) * np.cos(w(4.5e6) - 0.5)
           + tone(im3_high) * np.cos(w(6e6) + 2.0) + 0.02 * np.cos(w(F_LO)) + 0.004 * np.cos(w(2 * F_LO)) + 0.3)
    return {"time": t, "v(rfp)": 0.6 + rf / 2, "v(rfn)": 0.6 - rf / 2, "v(ifp)": 0.3 + ifd / 2, "v(ifn)": 0.3 - ifd / 2}


class TwoTone(unittest.TestCase):
    def test_known_levels_and_products(self):
        found = records.twotone_figures(twotone_record(), F_LO, 705e6, 705.5e6)
        self.assertAlmostEqual(found["pins"], 0.044, delta=1e-5)
        self.assertAlmostEqual(found["out"], 0.08, delta=1e-5)
        self.assertAlmostEqual(found["vcg_db"], 20 * math.log10(0.08 / 0.044), delta=0.01)
        self.assertAlmostEqual(found["im3_dbc"], -50.0, delta=0.05)

    def test_worse_product_is_taken_on_either_side(self):
        found = records.twotone_figures(twotone_record(im3_low=-62.0, im3_high=-44.0), F_LO, 705.5e6, 705e6)
        self.assertAlmostEqual(found["im3_dbc"], -44.0, delta=0.05)

    def test_double_product_reads_6_db_more(self):
        low = records.twotone_figures(twotone_record(im3_low=-50.0), F_LO, 705e6, 705.5e6)["im3_dbc"]
        high = records.twotone_figures(twotone_record(im3_low=-50.0 + 20 * math.log10(2)), F_LO, 705e6, 705.5e6)
        self.assertAlmostEqual(high["im3_dbc"] - low, 6.02, delta=0.05)

    def test_run_shorter_than_the_spacing_fails(self):
        with self.assertRaises(MeasureError):
            records.twotone_figures(twotone_record(span=1e-6), F_LO, 705e6, 705.5e6, window=2e-6)

    def test_missing_tone_fails(self):
        with self.assertRaises(MeasureError):
            records.twotone_figures(twotone_record(pins=0.0), F_LO, 705e6, 705.5e6)

    def test_tones_under_the_lo_fail(self):
        with self.assertRaises(MeasureError):
            records.twotone_figures(twotone_record(), F_LO, 695e6, 705e6)


class IfResponse(unittest.TestCase):
    def test_parked_point_between_samples(self):
        freq = np.logspace(4, 9, 201)
        mag = 10 ** (-np.log10(freq) / 20)            # falls 1 dB a decade
        self.assertAlmostEqual(records.parked_db(freq, mag, 5e6), -math.log10(5e6), delta=1e-9)

    def test_parked_outside_the_record_fails(self):
        with self.assertRaises(MeasureError):
            records.parked_db([1e4, 1e5], [1.0, 1.0], 1e6)

    def test_parked_garbled_record_fails(self):
        with self.assertRaises(MeasureError):
            records.parked_db([1e5, 1e4], [1.0, 1.0], 5e4)

    def test_corner_of_a_known_fall(self):
        ifs = [1e6, 5e6, 10e6, 14e6, 20e6]
        gains = [24.0, 23.9, 23.0, 21.0, 19.0]        # -3 dB at 14 MHz
        self.assertAlmostEqual(records.corner_3db(ifs, gains), 14e6, delta=1e3)
        halfway = records.corner_3db(ifs, [24.0, 23.9, 23.0, 22.0, 20.0])
        self.assertAlmostEqual(halfway, 10 ** ((math.log10(14e6) + math.log10(20e6)) / 2), delta=1e3)

    def test_corner_from_the_largest_point(self):
        # a peak at 5 MHz sets the reference, not the first point
        expected = 10 ** (math.log10(5e6) + 0.75 * math.log10(2))
        self.assertAlmostEqual(records.corner_3db([1e6, 5e6, 10e6], [23.0, 24.0, 20.0]), expected, delta=1e3)

    def test_flat_response_has_no_corner(self):
        self.assertIsNone(records.corner_3db([1e6, 5e6, 20e6], [24.0, 23.5, 22.0]))

    def test_unordered_points_fail(self):
        with self.assertRaises(MeasureError):
            records.corner_3db([5e6, 1e6, 20e6], [24.0, 23.5, 22.0])
        with self.assertRaises(MeasureError):
            records.corner_3db([1e6, 5e6, 20e6], [24.0, float("nan"), 22.0])


class ModelInput(unittest.TestCase):
    def test_divider_gives_its_resistance(self):
        self.assertAlmostEqual(bench.input_resistance(0.9), 900.0, delta=1e-9)
        self.assertAlmostEqual(bench.input_resistance(0.5), 100.0, delta=1e-9)

    def test_no_passive_divider_fails(self):
        for divider in (0.0, 1.0, 1.2, -0.5):
            with self.assertRaises(MeasureError):
                bench.input_resistance(divider)

    def test_pins_over_source_of_a_record(self):
        t = np.arange(0, 230e-9, 20e-12)
        rf = 0.0088 * np.cos(2 * np.pi * 705e6 * t + 0.4)
        data = {"time": t, "v(rfp)": rf / 2, "v(rfn)": -rf / 2}
        self.assertAlmostEqual(bench.pins_over_source(data), 0.88, delta=1e-4)
        data = {"time": t, "v(rfp)": rf / 2, "v(rfn)": rf / 2}
        self.assertAlmostEqual(bench.pins_over_source(data), 0.0, delta=1e-6)


if __name__ == "__main__":
    unittest.main()
