* Plain check case: coupled twin
.subckt demo_cell A Y VGND VNB VPB VPWR
X0 Y.t0 A.t1 VPWR.t0 VPB.t0 sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
X1 Y.t1 A.t0 VGND.t0 VNB.t0 sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
X2 a_1_1.t0 A.t2 VGND.t1 VNB.t1 sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
R0 A A.n0 120.5
R1 A.n0 A.t0 15.5
R2 A.n0 A.t1 25
R3 A.n0 A.t2 31
R4 Y Y.t0 40
R5 Y Y.t1 40
R6 VPWR VPWR.t0 2
R7 VGND VGND.t0 2
R8 VGND VGND.t1 3
R9 VPB VPB.t0 200
R10 VNB VNB.t0 900
R11 VNB VNB.t1 700
C0 A.n0 VNB 0.15f
C1 Y VNB 0.2f
C2 a_1_1.t0 VNB 0.01f
C3 A Y 0.05f
.ends
