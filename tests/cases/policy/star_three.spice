* Star-mesh case: a floating F with three neighbours of unequal capacitance
.subckt star_three A B VNB
C1 A F 1f
C2 B F 2f
C3 F VNB 3f
C4 A B 0.5f
C5 A VNB 0.25f
.ends
