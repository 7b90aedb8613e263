# A corner table cut short
[[corner]]
name = "tt_025C_1v80
