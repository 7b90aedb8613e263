* Made-up cell of the fsig models tests with a diode card
.subckt demo_diode_cell A Y VPWR VGND
X0 Y A VGND VGND demo_nfet w=0.65 l=0.15
D0 VGND A demo_diode area=0.5
.ends demo_diode_cell
