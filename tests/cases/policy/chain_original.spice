* Reduction check case: one chain through an internal node without capacitance
.subckt chain P Q VNB
X0 P P P VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
R1 P n 100
R2 n Q 300
C1 P VNB 1f
C2 Q VNB 1f
.ends
