cell = "sky130_fd_sc_hd__inv_1"
[tt_025C_1v80]
slew = [0.01, 0.02, 0.04, 0.08]
load = [0.01, 0.02, 0.05, 0.1]
