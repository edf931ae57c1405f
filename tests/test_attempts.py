import unittest

from design.attempts import run


def runs(*pairs):
    return {variant: {"rf_loss_db": values} for variant, values in pairs}


class Worst(unittest.TestCase):
    def test_largest_excess_over_a_max_in_both_orders(self):
        first = runs(("tt", [0.28, 0.44, 0.34, 0.53]), ("tt_temp_105", [0.30, 0.61, 0.35, 0.40]))
        second = runs(("tt_temp_105", [0.30, 0.61, 0.35, 0.40]), ("tt", [0.28, 0.44, 0.34, 0.53]))
        for given in (first, second):
            excess, value, variant, code = run.worst(given, "rf_loss_db", None, 0.3)
            self.assertAlmostEqual(value, 0.61)
            self.assertAlmostEqual(excess, 0.31)
            self.assertEqual((variant, code), ("tt_temp_105", "01"))

    def test_met_row_gives_no_excess(self):
        excess, value, _, code = run.worst(runs(("tt", [0.1, 0.25, 0.2, 0.05])), "rf_loss_db", None, 0.3)
        self.assertLess(excess, 0)
        self.assertEqual((value, code), (0.25, "01"))

    def test_both_limits_pick_the_side_further_out(self):
        given = runs(("a", [-0.9, 0.1, 0.85, 0.0]))
        excess, value, _, code = run.worst(given, "rf_loss_db", -0.8, 0.8)
        self.assertEqual((value, code), (-0.9, "00"))
        given = runs(("a", [-0.85, 0.1, 0.95, 0.0]))
        excess, value, _, code = run.worst(given, "rf_loss_db", -0.8, 0.8)
        self.assertEqual((value, code), (0.95, "10"))

    def test_missing_figure_fails(self):
        with self.assertRaises(KeyError):
            run.worst({"tt": {}}, "rf_loss_db", None, 0.3)


class Unmet(unittest.TestCase):
    TABLE = (
        "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n"
        "|---|---|---|---|---|---|---|---|\n"
        "| VCG code 11 | 22.5 to 25.5 | 24.5 | dB | tt | 24.5 | 24.5 | met |\n"
        "| RF-only loss | at most 0.3 | 0.53 | dB | tt | 0.28 | 0.53 | not met |\n"
        "| step | 5.4 to 6.6 | 5.8 | dB | tt | 5.8 | 6.0 | met on the schematic |\n"
        "| power | at most 9 | - | mW | tt | - | - | not measured |\n"
    )

    def test_keeps_the_header_and_every_status_but_met(self):
        lines = run.unmet(self.TABLE)
        self.assertEqual(len(lines), 4)
        self.assertTrue(lines[0].startswith("| Row"))
        self.assertIn("RF-only loss", lines[2])
        self.assertIn("not measured", lines[3])


class Tail(unittest.TestCase):
    def test_last_line_or_why_not(self):
        import tempfile
        from pathlib import Path
        with tempfile.TemporaryDirectory() as folder:
            log = Path(folder) / "run.log"
            self.assertEqual(run.tail(log), "no log")
            log.write_text("\n\n")
            self.assertEqual(run.tail(log), "an empty log")
            log.write_text("Note: Starting source stepping\nNote: Transient op started\n\n")
            self.assertEqual(run.tail(log), "Note: Transient op started")


if __name__ == "__main__":
    unittest.main()
