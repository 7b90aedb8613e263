* made_up extraction cut short
.subckt made_up A VGND VNB
X0 n_5 A.t0 VGND.t0 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
R0 A
.ends
