* made_up extraction with resistor networks
.subckt made_up A VGND VNB
X0 n_5 A.t0 VGND.t0 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
R0 A A.n1 5.0
R1 A.n1 A.t0 50.0
R2 VGND VGND.t0 2.0
C0 A VNB 0.04f
.ends
