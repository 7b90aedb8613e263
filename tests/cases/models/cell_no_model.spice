* Made-up cell of the fsig models tests with a diode card that names no model
.subckt demo_no_model A Y VPWR VGND
X0 Y A VGND VGND demo_nfet w=0.65 l=0.15
D0 VGND A 0.5
.ends demo_no_model
