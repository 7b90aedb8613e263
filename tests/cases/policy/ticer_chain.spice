* TICER case: internal node n between P and Q, with 1 fF to the reference and 0.5 fF to B
.subckt ticer_chain P Q B VNB
R1 P n 100
R2 n Q 300
C1 n VNB 1f
C2 n B 0.5f
C3 P VNB 2f
.ends
