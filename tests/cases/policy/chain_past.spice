* Reduction check case: the chain reduced with an error of 1.01% (400 / 0.9899 ohm)
.subckt chain P Q VNB
X0 P P P VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
R1 P Q 404.081220325285
C1 P VNB 1f
C2 Q VNB 1f
.ends
