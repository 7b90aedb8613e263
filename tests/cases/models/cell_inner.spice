* Made-up inner cell of the fsig models tests
.subckt DEMO_INNER A Y VPWR VGND
X0 Y A VGND VGND DEMO_NFET w=0.65 l=0.15
X1 Y A VGND VGND demo_hv w=0.65 l=0.5
.ends DEMO_INNER
