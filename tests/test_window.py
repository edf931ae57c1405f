import unittest

import numpy as np

from design.window import check


class WindowCheck(unittest.TestCase):
    def test_worst_change_picked_in_both_orders(self):
        small = ("a", {"vcg_db": (24.0, 0.01)}, False)
        large = ("b", {"vcg_db": (23.0, -0.03)}, False)
        for rows in ([small, large], [large, small]):
            self.assertEqual(check.worst(rows)["vcg_db"], ("b", 23.0, -0.03))

    def test_cut_keeps_what_lies_before_the_stop(self):
        data = {"time": np.array([0.0, 1e-9, 2e-9, 3e-9]), "v": np.array([1.0, 2.0, 3.0, 4.0])}
        kept = check.cut(data, 2e-9)
        self.assertEqual(list(kept["v"]), [1.0, 2.0, 3.0])

    def test_no_record_fails(self):
        import tempfile
        from measure.wrdata import MeasureError
        with self.assertRaises(MeasureError):
            check.main(tempfile.mkdtemp(), tempfile.mktemp())


if __name__ == "__main__":
    unittest.main()
