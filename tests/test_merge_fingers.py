import tempfile
import unittest
from pathlib import Path

from layout import merge_fingers

NETLIST = """* tia, extracted by Magic
.subckt tia A B VSS
X0 A G B VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.25u pre_layout=0
X1 B G A VSS sg13_lv_nmos ad=0.5p pd=2.38u as=0.3p ps=2.38u w=2u l=0.25u pre_layout=0
X2 A G B VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X3 VSS VSS VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=9n ps=5m w=2u l=0.25u pre_layout=0
X4 A B VSS rppd l=7.5u w=1u b=0
C0 A VSS 1.5f
.ends tia
"""


def merged(text):
    with tempfile.TemporaryDirectory() as folder:
        source = Path(folder) / "in.spice"
        target = Path(folder) / "out.spice"
        source.write_text(text)
        merge_fingers.main(source, target)
        return target.read_text().splitlines()


class MergeFingers(unittest.TestCase):
    def test_fingers_of_one_device_become_one(self):
        lines = merged(NETLIST)
        mos = [line for line in lines if "sg13_lv_nmos" in line]
        self.assertEqual(len(mos), 2)
        short = next(line for line in mos if "l=2.5e-07" in line)
        self.assertIn("w=4e-06", short)
        self.assertIn("ng=2", short)

    def test_swapped_finger_brings_its_areas_across(self):
        short = next(line for line in merged(NETLIST) if "l=2.5e-07" in line)
        fields = dict(field.split("=") for field in short.split()[6:])
        # X0 runs A to B (ad 0.38p on A, as 0.68p on B); X1 runs B to A, so its as (0.3p) is on A
        self.assertEqual(short.split()[1], "A")
        self.assertAlmostEqual(float(fields["ad"]), 0.68e-12)
        self.assertAlmostEqual(float(fields["as"]), 1.18e-12)

    def test_shorted_dummy_dropped_and_other_lines_kept(self):
        lines = merged(NETLIST)
        self.assertFalse(any(line.startswith("X3 ") for line in lines))
        self.assertIn("X4 A B VSS rppd l=7.5u w=1u b=0", lines)
        self.assertIn("C0 A VSS 1.5f", lines)
        self.assertEqual(lines[-1], ".ends tia")

    def test_garbled_parameter_fails(self):
        with self.assertRaises(merge_fingers.NetlistError):
            merged(NETLIST.replace("w=2u l=0.5u", "w=2u l=zz"))

    def test_missing_width_fails(self):
        with self.assertRaises(merge_fingers.NetlistError):
            merged(NETLIST.replace("w=2u l=0.5u", "l=0.5u"))
