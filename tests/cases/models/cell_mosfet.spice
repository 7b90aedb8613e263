* Made-up cell of the fsig models tests with an M card
.subckt demo_mosfet A Y VPWR VGND
M0 Y A VGND VGND demo_nfet__model w=0.65 l=0.15
.ends demo_mosfet
