* Made-up cell of the fsig models tests, which instances a device and the other cell
.subckt demo_top A Y VPWR VGND
X0 Y A VGND VGND demo_nfet w=0.65 l=0.15
X1 Y A VPWR VPWR demo_pfet w=1 l=0.15
X2 A Y VPWR VGND demo_inner
R0 Y Y.n0 10
C0 Y.n0 VGND 1f
.ends demo_top
