* Reduction check case: the chain reduced with an error of 1.01% (400 / 0.9899 ohm)
.subckt chain P Q VNB
R1 P Q 404.081220325285
C1 P VNB 1f
C2 Q VNB 1f
.ends
