* Reader case: Magic layout with comments, a directive and continuation lines
.subckt demo_cell A Y VGND VNB VPB VPWR
* devices
X0 Y.t0 A.t1 VPWR.t0 VPB.t0 sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52
+ as=0.26 ps=2.52 w=1 l=0.15
X1 Y.t1 A.t0 VGND.t0 VNB.t0 sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
.param spare=1
R0 A A.n0 120.5
R1 A.n0 A.t0 1.5k
r2 A.n0 A.t1 0.25kOhm
R3 Y Y.t0 2.5meg
R4 Y Y.t1 10Ohm
R5 VPB VPB.t0 3m
R6 VNB VNB.t0 1e3
* wiring capacitance
C0 A VNB 1.5f
C1 Y VNB 2.3e-15
C2 A Y 0.7fF
c3 Y.t0 VNB 0
C4 A.n0 VNB 12a $ **FLOATING
C5 VGND VPWR
+ 0.0421f
.ends
