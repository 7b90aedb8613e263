* Made-up diodes of the fsig models tests
.model demo_diode d is=1e-15
.subckt demo_diode_pw a k
d1 a k demo_diode
.ends demo_diode_pw
