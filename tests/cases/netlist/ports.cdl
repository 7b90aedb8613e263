* Port check case in the layout of a kit CDL
.SUBCKT demo_cell A Y VGND VNB
+ VPB VPWR
*.PININFO A:I Y:O VGND:I VNB:I VPB:I VPWR:I
MM0 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15
.ENDS
.SUBCKT other_cell A Y VGND VNB VPB VPWR
.ENDS
