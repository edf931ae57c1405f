import math
import unittest

import numpy as np

from measure import branch
from measure.wrdata import MeasureError

GAINS = {("00", 0): 2.0, ("00", 1): 2.2, ("01", 0): 4.0, ("01", 1): 4.0,
         ("10", 0): 8.0, ("10", 1): 8.0, ("11", 0): 16.0, ("11", 1): 15.0}


def test_record(gains=GAINS, skew=3e-12, hold=1e-6):
    """Eight steps of a 5 MHz tone; G0 and PSEL edges land together, a few ps apart."""
    order = [("00", 0), ("00", 1), ("01", 0), ("01", 1), ("10", 0), ("10", 1), ("11", 0), ("11", 1)]
    t = np.arange(0, hold * len(order), 2e-9)
    step = np.minimum((t // hold).astype(int), len(order) - 1)
    shifted = np.clip(((t - skew) // hold).astype(int), 0, len(order) - 1)
    rf = 5e-3 * np.sin(2 * np.pi * 5e6 * t)
    gain = np.array([gains[order[k]] * (-1) ** order[k][1] for k in step])
    data = {
        "time": t, "v(rfp)": rf / 2, "v(rfn)": -rf / 2, "v(ifp)": 0.3 + gain * rf / 2, "v(ifn)": 0.3 - gain * rf / 2,
        "v(g1)": np.array([1.2 * int(order[k][0][0]) for k in step]),
        "v(g0)": np.array([1.2 * int(order[k][0][1]) for k in shifted]),
        "v(psel)": np.array([1.2 * order[k][1] for k in step]),
        "v(park)": np.full_like(t, 1.2),
        "v(tbusy)": np.full_like(t, 1.2),
    }
    return data


class TestSteps(unittest.TestCase):
    def test_known_gains_come_back_per_step(self):
        steps = branch.test_steps(test_record())
        self.assertEqual(len(steps), 8)
        for code, psel, gain in steps:
            self.assertAlmostEqual(gain / GAINS[code, psel], 1, delta=1e-3)

    def test_prediction_averages_both_psel_states(self):
        predicted = branch.prediction_db(branch.test_steps(test_record()))
        self.assertAlmostEqual(predicted["00"], 20 * math.log10(2 / math.pi * 2.1), delta=1e-3)
        self.assertAlmostEqual(predicted["11"], 20 * math.log10(2 / math.pi * 15.5), delta=1e-3)

    def test_park_low_fails(self):
        data = test_record()
        data["v(park)"] = np.zeros_like(data["time"])
        with self.assertRaises(MeasureError):
            branch.test_steps(data)

    def test_missing_code_fails(self):
        steps = [s for s in branch.test_steps(test_record()) if s[0] != "10"]
        with self.assertRaises(MeasureError):
            branch.prediction_db(steps)


class SequencerRecord(unittest.TestCase):
    def test_eight_steps_in_order_pass(self):
        branch.within_run(test_record())
        branch.in_order(branch.test_steps(test_record()))

    def test_psel_states_swapped_fail(self):
        data = test_record()
        data["v(psel)"] = 1.2 - data["v(psel)"]
        with self.assertRaises(MeasureError):
            branch.in_order(branch.test_steps(data))

    def test_a_step_after_the_run_fails(self):
        steps = branch.test_steps(test_record())
        with self.assertRaises(MeasureError):
            branch.in_order(steps + [("00", 0, 2.0)])

    def test_a_missing_step_fails(self):
        steps = branch.test_steps(test_record())
        with self.assertRaises(MeasureError):
            branch.in_order(steps[:-1])

    def test_busy_falling_inside_the_record_fails(self):
        data = test_record()
        data["v(tbusy)"][-10:] = 0.0
        with self.assertRaises(MeasureError):
            branch.within_run(data)

    def test_busy_never_high_fails(self):
        data = test_record()
        data["v(tbusy)"] = np.zeros_like(data["time"])
        with self.assertRaises(MeasureError):
            branch.within_run(data)


class ConversionGain(unittest.TestCase):
    def test_known_converter_output(self):
        t = np.arange(0, 300e-9, 5e-12)
        rf = 0.01 * np.cos(2 * np.pi * 705e6 * t)
        out = 0.16 * np.cos(2 * np.pi * 5e6 * t + 0.3) + 0.02 * np.sin(2 * np.pi * 700e6 * t)
        data = {"time": t, "v(rfp)": rf / 2, "v(rfn)": -rf / 2, "v(ifp)": 0.3 + out / 2, "v(ifn)": 0.3 - out / 2}
        self.assertAlmostEqual(branch.vcg_db(data), 20 * math.log10(16), delta=0.01)


if __name__ == "__main__":
    unittest.main()


def parked_network(f, g_m=12e-3, r_o=1.6e3, c_c=70e-12, r_f=2e3, c_f=3.3e-12, c_in=10e-12):
    """A Gm with output resistance r_o behind Cc into an ideal TIA node with R_F || C_F and C_IN.

    Returns, at each f: drive (TIA node and IF per input volt) and probe (per injected amp).
    """
    w = 2j * math.pi * np.asarray(f)
    z_src = r_o + 1 / (w * c_c)                    # Gm side seen from the TIA node
    i_sc = g_m * r_o / z_src                       # its Norton current per volt
    z_f = 1 / (1 / r_f + w * c_f)
    a_ol = 1e4
    # node: i = v/z_src + v w c_in + (v - out)/z_f with out = -a_ol v
    y_node = 1 / z_src + w * c_in + (1 + a_ol) / z_f
    v_node_per_amp = 1 / y_node
    out_per_amp = -a_ol * v_node_per_amp
    drive = {"t": i_sc * v_node_per_amp, "h": i_sc * out_per_amp}
    probe = {"t": v_node_per_amp, "h": out_per_amp}
    return drive, probe, i_sc, z_f


def as_record(f, values):
    data = {"frequency": np.asarray(f, float)}
    for name, value in values.items():
        data[f"{name}r"] = np.real(value)
        data[f"{name}i"] = np.imag(value)
    return data


class LossSplit(unittest.TestCase):
    F = [5e6, 705e6]

    def test_known_network(self):
        drive, probe, i_sc, z_f = parked_network(self.F)
        shared, test_loss = branch.loss_split(as_record(self.F, drive), as_record(self.F, probe))
        # shared: (2/pi) g_m r_o/|r_o + 1/(jwCc)| at 705 MHz times |Z_T| at 5 MHz (about |z_f|)
        expect = 20 * math.log10(2 / math.pi * abs(i_sc[1]) * abs(probe["h"][0]))
        self.assertAlmostEqual(shared, expect, delta=1e-6)
        self.assertAlmostEqual(shared, 20 * math.log10(2 / math.pi * 12e-3 * abs(z_f[0])), delta=0.01)
        corner = 1 / (2 * math.pi * 1.6e3 * 70e-12)
        self.assertAlmostEqual(test_loss, 10 * math.log10(1 + (corner / 5e6) ** 2), delta=1e-3)
        self.assertGreater(test_loss, 0.1)

    def test_half_the_coupling_cap_doubles_the_corner(self):
        drive, probe, _, _ = parked_network(self.F, c_c=35e-12)
        _, test_loss = branch.loss_split(as_record(self.F, drive), as_record(self.F, probe))
        corner = 2 / (2 * math.pi * 1.6e3 * 70e-12)
        self.assertAlmostEqual(test_loss, 10 * math.log10(1 + (corner / 5e6) ** 2), delta=1e-3)

    def test_swapped_records_give_another_answer(self):
        drive, probe, _, _ = parked_network(self.F)
        right = branch.loss_split(as_record(self.F, drive), as_record(self.F, probe))
        swapped = branch.loss_split(as_record(self.F, probe), as_record(self.F, drive))
        self.assertGreater(abs(right[0] - swapped[0]), 20)

    def test_missing_frequency_fails(self):
        drive, probe, _, _ = parked_network(self.F)
        only_if = as_record([5e6], {k: v[:1] for k, v in drive.items()})
        with self.assertRaises(MeasureError):
            branch.loss_split(only_if, as_record(self.F, probe))

    def test_zero_response_fails(self):
        drive, probe, _, _ = parked_network(self.F)
        probe["t"] = np.zeros(2)
        with self.assertRaises(MeasureError):
            branch.loss_split(as_record(self.F, drive), as_record(self.F, probe))
