# Twin table of the direct Monte Carlo tests

[kit]
models = "$DIRECT_MC_CASES/models.spice"

[[corner]]
name = "tt_025C_1v80"
section = "tt"
mismatch = "tt_mm"
vdd = 1.80
temp = 25

[montecarlo]
seed = 1000
samples = 30
