* Star-mesh case: 2 fF from A to a floating F and 2 fF from F to the reference
.subckt star_two A VNB
C1 A F 2f
C2 F VNB 2f
.ends
