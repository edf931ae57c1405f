import importlib.util
import unittest
from pathlib import Path
from unittest import mock

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches/model/run.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def fake_run(folder, gm, tia, code, f_if):
    """A quad run that returns an eta unique to its code and IF."""
    return {"00": 0.95, "01": 0.93, "10": 0.92, "11": 0.90}[code] - f_if * 1e-9


class QuadRuns(unittest.TestCase):
    def etas(self, runs, taken):
        with mock.patch.object(bench, "QUAD_RUNS", runs), mock.patch.object(bench, "ETA_FROM", taken), \
                mock.patch.object(bench, "quad_block", side_effect=fake_run) as run:
            return bench.quad_etas(None, {}, {}), run

    def test_codes_not_run_take_the_named_run(self):
        eta, run = self.etas({"11": 5e6, "00": 10e6}, {"01": "00", "10": "11"})
        self.assertEqual(run.call_count, 2)
        self.assertAlmostEqual(eta["11"], 0.895, delta=1e-12)
        self.assertAlmostEqual(eta["00"], 0.94, delta=1e-12)
        self.assertEqual(eta["01"], eta["00"])
        self.assertEqual(eta["10"], eta["11"])

    def test_every_code_run_takes_its_own(self):
        eta, run = self.etas({code: 5e6 for code in bench.CODES}, {})
        self.assertEqual(run.call_count, 4)
        self.assertEqual(len(set(eta.values())), 4)

    def test_a_code_left_out_fails(self):
        with self.assertRaises(bench.BenchError):
            self.etas({"11": 5e6, "00": 10e6}, {"01": "00"})

    def test_a_code_both_run_and_taken_fails(self):
        with self.assertRaises(bench.BenchError):
            self.etas({"11": 5e6, "00": 10e6, "01": 5e6}, {"01": "00", "10": "11"})

    def test_eta_taken_from_a_code_not_run_fails(self):
        with self.assertRaises(bench.BenchError):
            self.etas({"11": 5e6, "00": 10e6}, {"01": "10", "10": "11"})


if __name__ == "__main__":
    unittest.main()
