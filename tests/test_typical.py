import tomllib
import unittest

from design.typical.config import ConfigError, typical

SOURCE = '''include = "signoff/x.limits.toml"

[[bench]]
name = "vcg"
deck = "benches/vcg.sp"

[[spec]]
name = "hot"
figure = "vcg.a"
max = 1
at = {temp = [105]}

[[spec]]
name = "plain"
figure = "vcg.b"
min = 2
reason = "at the corner"
'''


class Typical(unittest.TestCase):
    def test_drops_only_the_rows_that_move_a_corner(self):
        text, dropped = typical(SOURCE)
        data = tomllib.loads(text)
        self.assertEqual(dropped, ["hot"])
        self.assertEqual([spec["name"] for spec in data["spec"]], ["plain"])
        self.assertEqual(data["bench"][0]["deck"], "benches/vcg.sp")
        self.assertEqual(data["include"], "signoff/x.limits.toml")

    def test_order_of_rows_does_not_matter(self):
        swapped = SOURCE.replace('name = "hot"', 'name = "tmp"').replace('name = "plain"', 'name = "hot"')
        text, dropped = typical(swapped)
        self.assertEqual(dropped, ["tmp"])
        self.assertEqual([spec["name"] for spec in tomllib.loads(text)["spec"]], ["hot"])

    def test_garbled_configuration_fails(self):
        with self.assertRaises(ConfigError):
            typical(SOURCE.replace("max = 1", "max = = 1"))


if __name__ == "__main__":
    unittest.main()
