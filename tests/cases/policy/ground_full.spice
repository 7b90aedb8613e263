* Grounding case: A to B 2 fF, A to the reference 1 fF, B to the reference 3 fF
.subckt ground_full A B VNB
C1 A B 2f
C2 A VNB 1f
C3 B VNB 3f
.ends
