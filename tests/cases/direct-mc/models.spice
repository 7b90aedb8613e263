* Made-up model file of the direct Monte Carlo tests: the stand-in ngspice never reads it
.lib tt
.endl tt
.lib tt_mm
.endl tt_mm
