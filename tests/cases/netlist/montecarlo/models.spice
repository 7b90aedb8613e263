* Made-up level-1 models for the fsig mc command-line tests, under the kit's device names
* The mismatch section shifts the n and p thresholds by one Gaussian draw each per run, which the deck's seed sets
.lib tt
.param dvthn=0 dvthp=0
.lib "models.spice" devices
.endl tt

.lib tt_mm
.param dvthn=agauss(0, 0.03, 1) dvthp=agauss(0, 0.03, 1)
.lib "models.spice" devices
.endl tt_mm

.lib devices
.model made_up_n nmos level=1 vto={0.45+dvthn} kp=200u lambda=0.05 cgso=0.3n cgdo=0.3n cj=1m
.model made_up_p pmos level=1 vto={-0.5-dvthp} kp=80u lambda=0.05 cgso=0.3n cgdo=0.3n cj=1m
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=0.15
m0 d g s b made_up_n w={w*1e-6} l={l*1e-6}
.ends
.subckt sky130_fd_pr__pfet_01v8_hvt d g s b w=1 l=0.15
m0 d g s b made_up_p w={w*1e-6} l={l*1e-6}
.ends
.endl devices
