# A corner without its supply
[[corner]]
name = "tt_025C_1v80"
section = "tt"
mismatch = "tt_mm"
temp = 25
