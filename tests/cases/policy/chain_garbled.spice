* Reduction check case: a resistor with a symbolic value
.subckt chain P Q VNB
R1 P Q rchain
C1 P VNB 1f
C2 Q VNB 1f
.ends
