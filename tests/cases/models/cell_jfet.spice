* Made-up cell of the fsig models tests with a JFET card
.subckt demo_jfet_cell A Y VPWR VGND
X0 Y A VGND VGND demo_nfet w=0.65 l=0.15
J0 Y A VGND demo_jfet off
.ends demo_jfet_cell
