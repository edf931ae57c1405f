import importlib.util
import os
import unittest
from pathlib import Path
from unittest import mock

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("logic", ROOT / "tb" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)


class Figure(unittest.TestCase):
    def test_count_read_past_other_lines(self):
        self.assertEqual(logic.figure((CASES / "logic_good.txt").read_text(), "failures"), 17)

    def test_missing_line_fails(self):
        with self.assertRaises(logic.LogicError):
            logic.figure((CASES / "logic_cut.txt").read_text(), "failures")

    def test_garbled_value_fails(self):
        with self.assertRaises(logic.LogicError):
            logic.figure((CASES / "logic_garbled.txt").read_text(), "failures")

    def test_two_lines_fail(self):
        with self.assertRaises(logic.LogicError):
            logic.figure((CASES / "logic_twice.txt").read_text(), "failures")

    def test_other_figure_not_taken(self):
        with self.assertRaises(logic.LogicError):
            logic.figure((CASES / "logic_good.txt").read_text(), "reset_unknowns")


class Tools(unittest.TestCase):
    def test_missing_simulator_fails(self):
        with mock.patch.dict(os.environ, {"PATH": "", "SIGNOFF_DIR": str(ROOT / "build" / "logic_unit")}):
            with self.assertRaises(logic.LogicError):
                logic.main()

    def test_compile_error_fails(self):
        with mock.patch.dict(os.environ, {"SIGNOFF_DIR": str(ROOT / "build" / "logic_unit")}), \
                mock.patch.object(logic, "RTL", ["tests/cases/logic_broken.sv"]):
            with self.assertRaises(logic.LogicError):
                logic.main()


if __name__ == "__main__":
    unittest.main()
