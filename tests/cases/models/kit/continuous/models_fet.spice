* Made-up FET models of the fsig models tests
.param demo_fet_global=1

.subckt demo_nfet d g s b mult=1
.param l=1 w=1
msky130 d g s b demo_nfet__model l={l} w={w}
.model demo_nfet__model nmos level=54 vth0={0.4+demo_nfet_vth0_diff}
.ends demo_nfet

* Unused p-type device
.subckt demo_pfet d g s b mult=1
msky130 d g s b demo_pfet__model
.model demo_pfet__model pmos level=54
.ends demo_pfet

.subckt demo_nfet_lvt d g s b
+ mult=1
msky130 d g s b demo_nfet_lvt__model
.model demo_nfet_lvt__model nmos level=54
.ends demo_nfet_lvt
* End of the FET models
