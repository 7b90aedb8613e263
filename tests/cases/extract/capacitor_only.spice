* made_up extraction with node A.n1 on a capacitor only
.subckt made_up A VGND VNB
X0 n_5 A.t0 VGND.t0 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
R0 A A.t0 55.0
R2 VGND VGND.t0 2.0
C0 A.n1 VNB 0.04f
.ends
