* Made-up cell of the fsig models tests with a bipolar card that has a substrate node and an area
.subckt demo_bipolar A Y VPWR VGND
X0 Y A VGND VGND demo_nfet w=0.65 l=0.15
Q0 VGND A Y VGND demo_pnp 2
.ends demo_bipolar
