# three rows for tests/test_crossings_table.py: a minimum, a maximum, and both
[[spec]]
name = "gain"
figure = "b.gain_db"
min = 6.0
unit = "dB"

[[spec]]
name = "current"
figure = "b.idd_ma"
max = 3.0
unit = "mA"

[[spec]]
name = "error"
figure = "b.error_pct"
min = -5.0
max = 5.0
unit = "%"
