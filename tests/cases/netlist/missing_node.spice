* Reader case: a capacitor with one node
.subckt demo_cell A Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
R0 A A.t0 12.5
C0 A.t0 1.5f
.ends
