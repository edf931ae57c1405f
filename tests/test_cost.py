import os
import tempfile
import unittest
from pathlib import Path

from design.cost import table as cost


def make_run(root, bench, name, start, end, records=(), stem="run", fault=None):
    where = Path(root) if fault is None else Path(root) / "faults" / fault / "run"
    folder = where / "spec" / bench / name
    folder.mkdir(parents=True)
    (folder / f"{stem}.log.cmd").write_text("ngspice\n")
    (folder / f"{stem}.log").write_text("done\n")
    for record in records:
        (folder / record).parent.mkdir(parents=True, exist_ok=True)
        (folder / record).write_text("time\n")
    os.utime(folder / f"{stem}.log.cmd", (start, start))
    os.utime(folder / f"{stem}.log", (end, end))
    return folder


class CostTable(unittest.TestCase):
    def setUp(self):
        self.root = tempfile.mkdtemp()

    def test_wall_and_transients_known(self):
        make_run(self.root, "vcg", "tt", 1000, 1450, ["rf_00.dat", "rf_11.dat", "tm.dat"])
        make_run(self.root, "vcg", "slow_cold", 1000, 1600, ["rf_00.dat"])
        make_run(self.root, "model", "tt", 1000, 1120, ["rf_00/rf.dat", "quad_11/quad_tran.dat"], stem="command")
        found = cost.collect(self.root)
        self.assertEqual(dict((name, (wall, count)) for name, wall, count in found[("spec", "vcg")]),
                         {"tt": (450, 2), "slow_cold": (600, 1)})
        self.assertEqual(found[("spec", "model")], [("tt", 120, 2)])
        self.assertAlmostEqual(cost.yardstick_min(found), 7.5)
        lines, total = cost.table(found)
        self.assertAlmostEqual(total, (450 + 600 + 120) / 60)
        self.assertIn("| spec | vcg | 2 | 1 or 2 | tt 7.5, slow_cold 10.0 | 17.5 |", lines)

    def test_fault_reruns_counted_apart(self):
        make_run(self.root, "vcg", "tt", 1000, 1060)
        make_run(self.root, "startup", "fast_hot", 1000, 1030, fault="cut_leg")
        found = cost.collect(self.root)
        self.assertEqual(found[("fault cut_leg", "startup")], [("fast_hot", 30, 0)])
        lines, total = cost.table(found)
        self.assertAlmostEqual(total, 1.5)
        self.assertTrue(lines[2].startswith("| spec | vcg |"))

    def test_corners_then_samples_in_order_either_way(self):
        for names in (["slow_cold_sample_2", "tt_sample_10", "tt_sample_2"],
                      ["tt_sample_2", "tt_sample_10", "slow_cold_sample_2"]):
            self.assertEqual(sorted(names, key=cost.order), ["tt_sample_2", "tt_sample_10", "slow_cold_sample_2"])

    def test_log_older_than_command_fails(self):
        make_run(self.root, "vcg", "tt", 2000, 1000)
        with self.assertRaises(cost.CostError):
            cost.collect(self.root)

    def test_missing_log_fails(self):
        folder = make_run(self.root, "vcg", "tt", 1000, 1100)
        (folder / "run.log").unlink()
        with self.assertRaises(cost.CostError):
            cost.collect(self.root)

    def test_no_runs_fails(self):
        with self.assertRaises(cost.CostError):
            cost.collect(self.root)

    def test_no_vcg_at_tt_fails(self):
        make_run(self.root, "vcg", "fast_hot", 1000, 1100)
        with self.assertRaises(cost.CostError):
            cost.yardstick_min(cost.collect(self.root))

    def test_readme_block_replaced_once_and_again(self):
        text = f"intro\n{cost.BEGIN}\nold\n{cost.END}\nafter\n"
        once = cost.replace_block(text, ["new"])
        self.assertEqual(once, f"intro\n{cost.BEGIN}\nnew\n{cost.END}\nafter\n")
        self.assertEqual(cost.replace_block(once, ["new"]), once)

    def test_readme_without_markers_fails(self):
        with self.assertRaises(cost.CostError):
            cost.replace_block("no markers\n", ["new"])


if __name__ == "__main__":
    unittest.main()
