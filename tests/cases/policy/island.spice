* Floating island with a resistor, which grounding must refuse
.subckt island A VNB
R1 I1 I2 500
C1 A I1 1f
C2 I2 VNB 1f
.ends
