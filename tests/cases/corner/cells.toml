# Corner table for the corner tests
[[corner]]
name = "tt_025C_1v80"
section = "tt"
mismatch = "tt_mm"
vdd = 1.80
temp = 25

[[corner]]
name = "ss_n40C_1v44"
section = "ss"
mismatch = "ss_mm"
vdd = 1.44
temp = -40
