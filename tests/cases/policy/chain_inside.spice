* Reduction check case: the chain reduced with an error of 0.99% (400 / 0.9901 ohm)
.subckt chain P Q VNB
R1 P Q 403.999596000404
C1 P VNB 1f
C2 Q VNB 1f
.ends
