* Dangling node case: R999 goes to a node that no other element touches
.subckt dangling A Y VGND VNB
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
R1 Y Y.n0 100
C1 Y.n0 VNB 1f
R999 Y nowhere_node 100
C2 A VNB 1f
.ends
