# Twin table of the fsig mc command-line tests
[[corner]]
name = "tt_025C_1v80"
section = "tt"
mismatch = "tt_mm"
vdd = 1.80
temp = 25

[montecarlo]
seed = 1000
samples = 30
