* Floating island with a resistor, which grounding must refuse
.subckt island A VNB
X0 A A A VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
R1 I1 I2 500
C1 A I1 1f
C2 I2 VNB 1f
.ends
