* Substrate case: a p-channel device alone, so no n-channel body names the substrate
.subckt substrate A Y VNB VPB VPWR
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
C1 Y VNB 1f
C2 A Y 0.5f
C3 A VNB 0.8f
.ends
