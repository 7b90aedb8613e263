# A corner with a supply of no volts
[[corner]]
name = "tt_025C_1v80"
section = "tt"
mismatch = "tt_mm"
vdd = 0.0
temp = 25
