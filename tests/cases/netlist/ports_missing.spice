* Port check case: Y missing, as Magic gives it without the CDL
.subckt demo_cell A VGND VNB VPB VPWR
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
