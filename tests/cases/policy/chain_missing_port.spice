* Reduction check case: port node Q was eliminated
.subckt chain P VNB
R1 P VNB 400
C1 P VNB 1f
.ends
