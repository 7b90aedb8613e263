* Reduction check case: port T has no admittance to any port, so its expected row is zero
.subckt zero P Q T VNB
R1 P n 100
R2 n Q 300
C1 P VNB 1f
C2 Q VNB 1f
C3 T VNB 0
.ends
