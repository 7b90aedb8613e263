* Reader case: a capacitor with a symbolic value
.subckt demo_cell A Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
C0 A VNB 1.5f
C1 Y VNB {cval}
.ends
