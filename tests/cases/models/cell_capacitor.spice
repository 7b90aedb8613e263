* Made-up cell of the fsig models tests with a modelled capacitor, its model on a continuation line
.subckt demo_capacitor A Y VPWR VGND
X0 Y A VGND VGND demo_nfet w=0.65 l=0.15
C0 Y VGND
+ demo_cap_mim w=2 l=2
.ends demo_capacitor
