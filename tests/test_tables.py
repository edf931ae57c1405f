import shutil
import tempfile
import unittest
from pathlib import Path

from design.datasheet import tables
from design.datasheet.tables import Line, Row, Run, Table, TableError, Value

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/tables"
CORNERS = ["tt", "slow_cold", "fast_hot"]

MAIN = Table("main", ["row", "limit", "tt", "slow_cold", "fast_hot"], CORNERS, [
    Line("code steps (dB)", ("steps",)),
    Line("code steps, mismatch (dB)", ("steps_mismatch",)),
    Line("offset (mV)", ("offset_3sigma",), 1, prefix={"offset_3sigma": "3 sigma "}),
    Line("sigma (dB)", ("sigma",), 3),
    Line("settling, longest (us)", ("settle",), pick="worst"),
    Line("reference current, least (uA)", ("iref",), 1, pick="worst"),
    Line("loss (dB)", ("loss",)),
    Line("margin and steps", ("margin", "steps"), {"margin": 0, "steps": 2}, " and ", limit="{margin}; {steps}"),
    Line("droop (dB)", ("droop",)),
    Line("later (dB)", ("later",)),
], main=True)
SPREAD = Table("spread", ["row", "limit", "min", "tt", "max", "mismatch", "source"], ["min", "tt", "max", "mismatch"], [
    Line("code steps (dB)", ("steps", "steps_mismatch"), source="CI"),
    Line("offset (mV)", ("offset_3sigma",), 1, source="CI"),
    Line("sigma (dB)", ("sigma",), 3, source="CI"),
], source=True)

EXPECTED_MAIN = """\
| row | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| code steps (dB) | 5.4 to 6.6 | 5.81 to 5.98 | 5.74 to 6.02 | 5.85 |
| code steps, mismatch (dB) | 5.4 to 6.6 | 5.84 to 6.02 | | |
| offset (mV) | -10 to 10 | 3 sigma -12.4 to 9.3 (missed) | | |
| sigma (dB) | at most 0.15 | 0.088 | 0.116 | |
| settling, longest (us) | at most 10 | 1.00 | 1.13 | |
| reference current, least (uA) | at least 1 | 20.7 | 13.6 | |
| loss (dB) | at most 0.3 | 0.29 to 0.60 (missed, out of reach) | | 0.26 |
| margin and steps | at least 0; 5.4 to 6.6 | -63 (missed) and 5.81 to 5.98 | 12 and 5.74 to 6.02 | 5.85 |
| droop (dB) | at most 3 | 1.50 | 2.24 | |
| later (dB) | at most 1 | not measured | | |
| a row that no table names (dB) | at most 5 | 3.14 | | |"""

EXPECTED_SPREAD = """\
| row | limit | min | tt | max | mismatch | source |
|---|---|---|---|---|---|---|
| code steps (dB) | 5.4 to 6.6 | 5.74 | 5.81 to 5.98 | 6.02 | 5.84 to 6.02 | CI |
| offset (mV) | -10 to 10 | | | | -12.4 to 9.3 (missed) | CI |
| sigma (dB) | at most 0.15 | 0.088 | 0.088 | 0.116 | | CI |"""


class Case:
    """A copy of tests/cases/tables laid out as the project and its run: signoff/, run/, doc.md."""

    def __enter__(self):
        self.folder = Path(tempfile.mkdtemp())
        shutil.copytree(CASES / "signoff", self.folder / "signoff")
        (self.folder / "run/spec").mkdir(parents=True)
        shutil.copy(CASES / "values.csv", self.folder / "run/spec/values.csv")
        shutil.copy(CASES / "report.json", self.folder / "run/report.json")
        shutil.copy(CASES / "doc.md", self.folder / "doc.md")
        return self

    def __exit__(self, *args):
        shutil.rmtree(self.folder)

    def path(self, name):
        return self.folder / name

    def edit(self, name, old, new):
        text = self.path(name).read_text()
        assert old in text, old
        self.path(name).write_text(text.replace(old, new))

    def run(self):
        return tables.load_run("run", "signoff/dolvik.toml", "signoff/pending", self.folder)

    def generate(self):
        made = tables.generate(self.run(), self.folder, {"doc.md": [MAIN, SPREAD]}, {})
        return made[self.folder / "doc.md"]


def block(text, name):
    start = text.index(tables.begin(name))
    return text[start:text.index(tables.END, start)].split("\n")[2:-2]


class KnownAnswers(unittest.TestCase):
    def test_tables_from_the_case(self):
        with Case() as case:
            old, new = case.generate()
        self.assertEqual("\n".join(block(new, "main")), EXPECTED_MAIN)
        self.assertEqual("\n".join(block(new, "spread")), EXPECTED_SPREAD)
        self.assertTrue(new.startswith(old.split(tables.begin("main"))[0]))
        self.assertTrue(new.endswith("\nWords after the last table.\n"))
        self.assertIn("Words between the tables.", new)
        self.assertNotIn("| 1 | 2 |", new)

    def test_second_run_over_its_output_changes_nothing(self):
        with Case() as case:
            _, new = case.generate()
            case.path("doc.md").write_text(new)
            again, newer = case.generate()
        self.assertEqual(again, newer)

    def test_worst_picked_in_both_orders(self):
        with Case() as case:
            case.edit("run/spec/values.csv", "settle,tt,0.45,us", "settle,tt,1.006,us")
            case.edit("run/spec/values.csv", "settle,tt,1.004,us", "settle,tt,0.45,us")
            case.edit("run/spec/values.csv", "iref,tt,25.1,uA", "iref,tt,20.6,uA")
            _, new = case.generate()
        lines = block(new, "main")
        self.assertIn("| settling, longest (us) | at most 10 | 1.01 | 1.13 | |", lines)
        self.assertIn("| reference current, least (uA) | at least 1 | 20.6 | 13.6 | |", lines)

    def test_the_code_steps_own_order_gives_the_gain_plan(self):
        rows = {"vcg_code11": Row("vcg_code11", "dB", 22.5, 25.5), "gain_step": Row("gain_step", "dB", 5.4, 6.6)}
        values = {"vcg_code11": [Value(24.57, corner) for corner in CORNERS] + [Value(24.7, "tt", sample=1)],
                  "gain_step": [Value(step, corner) for corner in CORNERS for step in (5.81, 5.98, 5.90)]}
        lines = tables.gain_plan(Run(rows, values, {}, CORNERS, []))
        self.assertEqual(lines[2], "| 00 | 3.2 | 1 | 6.2 | 6.88 | 6.88 | 6.88 |")
        self.assertEqual(lines[3], "| 01 | 3.2 | 2 | 12.2 | 12.69 | 12.69 | 12.69 |")
        self.assertEqual(lines[4], "| 10 | 12.8 | 1 | 18.2 | 18.67 | 18.67 | 18.67 |")
        self.assertEqual(lines[5], "| 11 | 12.8 | 2 | 24.2 | 24.57 | 24.57 | 24.57 |")
        values["vcg_code11"][1] = Value(22.4, "slow_cold")
        self.assertTrue(tables.gain_plan(Run(rows, values, {}, CORNERS, []))[5].endswith("| 22.40 (missed) | 24.57 |"))
        values["gain_step"].pop()
        with self.assertRaises(TableError):
            tables.gain_plan(Run(rows, values, {}, CORNERS, []))

    def test_rounding(self):
        self.assertEqual(tables.span([5.985, 5.81], 2), "5.81 to 5.99")
        self.assertEqual(tables.span([0.0881, 0.0884], 3), "0.088")
        self.assertEqual(tables.rounded(-0.001, 2), "0.00")
        self.assertEqual(tables.rounded(-63.4, 0), "-63")


class Failures(unittest.TestCase):
    def fails(self, change=None, remove=None):
        with Case() as case:
            if change:
                case.edit(*change)
            if remove:
                case.path(remove).unlink()
            with self.assertRaises(TableError):
                case.generate()

    def test_missing_values(self):
        self.fails(remove="run/spec/values.csv")

    def test_missing_report(self):
        self.fails(remove="run/report.json")

    def test_missing_document(self):
        self.fails(remove="doc.md")

    def test_missing_end_marker(self):
        self.fails(("doc.md", "<!-- end of generated table -->\n\nWords after", "\nWords after"))

    def test_missing_table_marker(self):
        self.fails(("doc.md", "table spread;", "table other;"))

    def test_garbled_marker(self):
        self.fails(("doc.md", "table spread; do not edit", "table spread, do not edit"))

    def test_short_line(self):
        self.fails(("run/spec/values.csv", "steps,tt,5.9,dB,configured", "steps,tt,5.9,dB"))

    def test_value_not_a_number(self):
        self.fails(("run/spec/values.csv", "steps,tt,5.9,dB", "steps,tt,5.9x,dB"))

    def test_unknown_corner(self):
        self.fails(("run/spec/values.csv", "steps,fast_hot,5.85", "steps,fast_cold,5.85"))

    def test_unit_other_than_the_row(self):
        self.fails(("run/spec/values.csv", "new_row,tt,3.14159,dB", "new_row,tt,3.14159,mdB"))

    def test_header(self):
        self.fails(("run/spec/values.csv", "row,where,value,unit,netlist", "row,where,value,unit"))

    def test_row_not_in_the_configuration(self):
        self.fails(("run/spec/values.csv", "new_row,tt", "old_row,tt"))

    def test_row_not_given_and_not_pending(self):
        self.fails(("signoff/pending", "dolvik:spec:later", "dolvik:spec:latest"))

    def test_missed_row_not_pending(self):
        self.fails(("signoff/pending", "dolvik:spec:margin", "dolvik:spec:margins"))

    def test_report_and_values_disagree(self):
        self.fails(("run/report.json", '"name": "iref", "status": "pass"', '"name": "iref", "status": "fail"'))
        self.fails(("run/spec/values.csv", "iref,slow_cold,13.6", "iref,slow_cold,0.6"))

    def test_report_without_its_spec_check(self):
        self.fails(("run/report.json", '"spec": {', '"specs": {'))

    def test_report_of_another_configuration(self):
        self.fails(("run/report.json", '"name": "dolvik"', '"name": "tia"'))


class Project(unittest.TestCase):
    def test_every_row_the_tables_name_is_configured(self):
        _, _, rows = tables.load_config(tables.CONFIG)
        for document, found in tables.DOCUMENTS_TABLES.items():
            for table in found:
                for line in table.lines:
                    self.assertEqual([name for name in line.rows if name not in rows], [], f"{document}: {line.label}")

    def test_every_table_has_its_markers(self):
        for document, found in tables.DOCUMENTS_TABLES.items():
            made = {table.name: [] for table in found} | {name: [] for name in tables.SPECIAL.get(document, {})}
            tables.rewrite((ROOT / document).read_text(), made, document)


if __name__ == "__main__":
    unittest.main()
