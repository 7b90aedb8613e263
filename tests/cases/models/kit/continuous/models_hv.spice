* Made-up high-voltage FET of the fsig models tests, built on a base subcircuit
.subckt demo_hv d g s b mult=1
xbase d g s b
+ demo_hv_base w = 2 l=1
.ends demo_hv

.subckt demo_hv_base d g s b w=1 l=1
msky130 d g s b demo_hv__model w={w} l={l}
.model demo_hv__model nmos level=54
.ends demo_hv_base

.subckt demo_hv_spare d g s b
msky130 d g s b demo_hv__model
.ends demo_hv_spare
