* Reduction check case: the zero row gains 4e-20 F, 0.88% of the 1 uS floor at 35 GHz
.subckt zero P Q T VNB
R1 P n 100
R2 n Q 300
C1 P VNB 1f
C2 Q VNB 1f
C3 T VNB 4e-20
.ends
