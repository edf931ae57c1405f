# Written for tests/test_tables.py: three corners and two rows, as a locked limits file holds them
kind = "models"

[[corner]]
name = "tt"

[[corner]]
name = "slow_cold"

[[corner]]
name = "fast_hot"

[[spec]]
name = "steps"
min = 5.4
max = 6.6
unit = "dB"
about = "code steps"

[[spec]]
name = "droop"
max = 3
unit = "dB"
stretch = true
about = "gain droop"
