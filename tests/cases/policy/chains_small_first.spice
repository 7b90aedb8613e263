* Reduction check case: errors of 0.4% on the first chain and 0.8% on the second
.subckt chains P1 Q1 P2 Q2 VNB
R1 P1 Q1 401.606425702811
R2 P2 Q2 403.225806451613
C1 P1 VNB 1f
C2 Q2 VNB 1f
.ends
