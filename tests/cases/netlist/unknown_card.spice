* Reader case: an inductor, which is not read
.subckt demo_cell A Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
C0 A VNB 1.5f
L1 A Y 1n
.ends
