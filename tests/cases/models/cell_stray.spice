* Made-up cell of the fsig models tests with a continuation line after a comment
.subckt demo_stray A Y VPWR VGND
X0 Y A VGND VGND demo_nfet w=0.65 l=0.15
* a comment
+ demo_res_po
.ends demo_stray
