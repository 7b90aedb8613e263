* Substrate case: n-channel bodies on two distributed nodes of VNB, joined to it by resistors
.subckt substrate A Y VGND VNB VPB VPWR
X0 Y A VGND VNB.t0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X2 Y A VGND VNB.t1 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
R1 VNB VNB.t0 900
R2 VNB.t0 VNB.t1 1200
C1 Y VNB 1f
C2 A Y 0.5f
C3 A VNB 0.8f
.ends
