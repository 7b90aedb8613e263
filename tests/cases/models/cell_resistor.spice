* Made-up cell of the fsig models tests with a modelled resistor in place of a value
.subckt demo_resistor A Y VPWR VGND
X0 Y.n0 A VGND VGND demo_nfet w=0.65 l=0.15
R0 Y Y.n0 demo_res_po w=0.35 l=1.2
.ends demo_resistor
