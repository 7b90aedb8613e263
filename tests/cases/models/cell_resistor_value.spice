* Made-up cell of the fsig models tests with a resistor that gives a value and a model
.subckt demo_resistor_value A Y VPWR VGND
X0 Y.n0 A VGND VGND demo_nfet w=0.65 l=0.15
R0 Y Y.n0 100 demo_res_po l = 1.2
.ends demo_resistor_value
