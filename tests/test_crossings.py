import tempfile
import unittest
from pathlib import Path

from design.crossings import run


class Figures(unittest.TestCase):
    def test_name_value_lines_in_order(self):
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            (folder / "run.log").write_text("Circuit: x\noffset11_mv = 1.29815E-08\nnot = a figure here\n")
            (folder / "post.log").write_text("step_db = 5.8472\nstep_db = 6.0698\nvcg11_db = -3\n")
            values = run.figures(folder)
        self.assertEqual(values["step_db"], [5.8472, 6.0698])
        self.assertEqual(values["offset11_mv"], [1.29815e-08])
        self.assertEqual(values["vcg11_db"], [-3.0])
        self.assertNotIn("not", values)

    def test_missing_logs_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(run.CrossingError):
                run.figures(Path(folder))


class Judge(unittest.TestCase):
    def test_both_limits(self):
        self.assertEqual(run.judge(22.49, 22.5, 25.5), "fails")
        self.assertEqual(run.judge(25.51, 22.5, 25.5), "fails")
        self.assertEqual(run.judge(22.6, 22.5, 25.5), "near")
        self.assertEqual(run.judge(25.4, 22.5, 25.5), "near")
        self.assertEqual(run.judge(24.0, 22.5, 25.5), "")

    def test_one_sided(self):
        self.assertEqual(run.judge(13.9, 14, None), "fails")
        self.assertEqual(run.judge(14.1, 14, None), "near")
        self.assertEqual(run.judge(4.9, None, 5), "near")
        self.assertEqual(run.judge(5.1, None, 5), "fails")

    def test_rows_read_from_the_configuration(self):
        rows = run.rows()
        self.assertIn(("vcg_code11", 22.5, 25.5), rows["vcg.vcg11_db"])
        self.assertNotIn("mismatch.vcg11_db", rows)
