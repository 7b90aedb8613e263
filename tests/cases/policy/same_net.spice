* Same-net case: a net of two nodes joined by a resistor, with a capacitor between them
.subckt same_net A B VNB
R1 A A.n0 250
C1 A A.n0 0.4f
C2 A.n0 B 0.6f
C3 B VNB 1f
.ends
