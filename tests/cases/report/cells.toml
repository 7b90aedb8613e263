# Twin table of the policy shift tests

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
corners = ["tt_025C_1v80"]
policies = ["coupled", "plain"]
