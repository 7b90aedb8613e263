* Made-up nand2 of the direct Monte Carlo tests, which the stand-in ngspice never simulates
.subckt sky130_fd_sc_hd__made_up_nand2 A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X1 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X2 Y A mid VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3 mid B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
