* Node 0 is a global and never the reference unless it is named
.subckt node_zero A VNB
C1 A 0 1f
C2 A VNB 2f
.ends
