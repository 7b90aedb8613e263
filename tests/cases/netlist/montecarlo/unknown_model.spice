* sky130_fd_sc_hd__inv_1 coupled, made up with a model that the model library lacks
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X1 Y A VGND VNB sky130_fd_pr__nfet_nomodel w=0.65 l=0.15
R0 Y Y.1 10
C0 Y.1 VGND 0.5f
.ends
