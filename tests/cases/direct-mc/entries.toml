# Entries of the direct Monte Carlo tests
points = [[0, 0], [0, 3], [3, 0], [3, 3], [2, 2]]

[[cell]]
cell = "made_up_nand2"
libraries = ["hd"]
policies = ["coupled"]
corners = ["tt_025C_1v80"]

[[cell.group]]
related_pin = "A"
timing_sense = "negative_unate"
states = [{ B = 1 }]

[[cell.group]]
related_pin = "B"
timing_sense = "negative_unate"
states = [{ A = 1 }]
