* Grounding case with distributed nodes, two floating nodes and same-net capacitance
.subckt ground_distributed A B Y VNB
X1 A.t0 B.t0 Y VNB.t0 made_up_device
R1 A A.n0 120
R2 A.n0 A.t0 80
R3 B B.t0 200
R4 VNB VNB.t0 1500
C1 A.n0 F1 1.5f
C2 B F1 0.7f
C3 F1 VNB.t0 0.9f
C4 F1 F2 0.4f
C5 F2 B.t0 1.1f
C6 F2 Y 0.3f
C7 A A.n0 0.05f
C8 A.t0 B 0.6f
C9 A.n0 Y 0.2f
C10 B.t0 VNB.t0 0.35f
C11 Y VNB 0.8f
C12 A VNB 0.45f
.ends
