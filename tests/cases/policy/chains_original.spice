* Reduction check case: two chains through internal nodes
.subckt chains P1 Q1 P2 Q2 VNB
R1 P1 n1 100
R2 n1 Q1 300
R3 P2 n2 100
R4 n2 Q2 300
C1 P1 VNB 1f
C2 Q2 VNB 1f
.ends
