# Written for tests/test_tables.py: rows of each kind that the generator reads
include = "signoff/limits.toml"

[[spec]]
name = "steps_mismatch"
min = 5.4
max = 6.6
unit = "dB"
samples = 3

[[spec]]
name = "offset_3sigma"
min = -10
max = 10
unit = "mV"
samples = 3
statistic = "3sigma"

[[spec]]
name = "sigma"
max = 0.15
unit = "dB"
samples = 3
statistic = "sigma"
corners = ["tt", "slow_cold"]

[[spec]]
name = "settle"
max = 10
unit = "us"

[[spec]]
name = "iref"
min = 1
unit = "uA"

[[spec]]
name = "loss"
max = 0.3
unit = "dB"
out_of_reach = ["a.md", "b.md", "c.md"]

[[spec]]
name = "margin"
min = 0
unit = "mV"
at = {vdd = [1.08]}

[[spec]]
name = "new_row"
max = 5
unit = "dB"
about = "a row that no table names"

[[spec]]
name = "later"
max = 1
unit = "dB"
