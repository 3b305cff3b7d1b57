include = "tests/cases/run/limits.toml"

[[corner]]
name = "tt_cold"
process = "tt"
vdd = 3.3
temp = -40

[[corner]]
name = "sf_hot"
process = "sf"
vdd = 3.3
temp = 125
