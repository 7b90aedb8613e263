* Reduction check case: one chain through an internal node without capacitance
.subckt chain P Q VNB
R1 P n 100
R2 n Q 300
C1 P VNB 1f
C2 Q VNB 1f
.ends
