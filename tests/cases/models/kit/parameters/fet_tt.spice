* Made-up FET parameters of the fsig models tests
.param demo_nfet_vth0_diff=0.01
+ demo_pfet_vth0_diff=-0.02
.param demo_nfet_u0_diff=0
