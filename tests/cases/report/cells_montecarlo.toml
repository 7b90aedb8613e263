# Twin table of the sigma point tests of the policy shift check, with the least sample count of fsig mc

[[corner]]
name = "tt_025C_1v80"
section = "tt"
mismatch = "tt_mm"
vdd = 1.80
temp = 25

[montecarlo]
seed = 1000
samples = 30
