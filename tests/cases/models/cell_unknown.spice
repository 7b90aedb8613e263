* Made-up cell of the fsig models tests that calls a subcircuit no section defines
.subckt demo_unknown A Y VPWR VGND
X0 Y A VGND VGND demo_nfet w=0.65 l=0.15
X1 Y A VGND VGND
+ demo_nfet_hvt w=0.65 l=0.15
.ends demo_unknown
