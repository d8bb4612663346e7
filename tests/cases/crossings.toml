# Two crossings and two rows for the table tests
kind = "models"
kit = "ihp-sg13g2"
include = "tests/cases/crossings_rows.toml"

[[corner]]
name = "low"
process = "ss"
vdd = 1.08
temp = -40

[[corner]]
name = "high"
process = "ff"
vdd = 1.32
temp = 85

[[spec]]
name = "gain"
figure = "sparam.sds21_db"
min = 9
unit = "dB"
