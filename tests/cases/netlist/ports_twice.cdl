* Port check case: a cell defined twice
.SUBCKT demo_cell A Y VGND VNB VPB VPWR
.ENDS
.SUBCKT demo_cell A Y VGND VNB VPB VPWR
.ENDS
