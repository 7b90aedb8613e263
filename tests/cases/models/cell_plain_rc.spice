* Made-up cell of the fsig models tests with plain resistors and capacitors only
.subckt demo_plain_rc A Y
+ VPWR VGND
.param unit_r=10
X0 Y.n0 A VGND VGND demo_nfet w=0.65 l=0.15
R0 Y Y.n0 10
R1 Y.n0 Y.n1 1k
R2 Y.n1 Y.n2 10kOhm $ demo_res_po
R3 Y.n2 Y.n3 {2*unit_r} ; demo_res_po
R4 Y.n3 Y 1.5e2 tc1=0.001
C0 Y VGND 0.7fF
C1 Y.n0 VGND 2.5f
C2 Y.n1 VGND
+ 1e-16
C3 Y.n2 VGND 'unit_r*1f'
.ends demo_plain_rc
