# Twin table of the sigma tests of the policy shift report and its check

[[corner]]
name = "tt_025C_1v80"
section = "tt"
mismatch = "tt_mm"
vdd = 1.80
temp = 25

[[twin]]
function = "nand2"
hd = "made_up_nand2"
hdll = "made_up_nand2_hdll"
substitute = ""

[[twin]]
function = "unused"
hd = "made_up_unused"
hdll = "made_up_unused_hdll"
substitute = ""

[ci]
twins = ["nand2"]

[full]
twins = ["nand2", "unused"]

[montecarlo]
seed = 1000
samples = 10
