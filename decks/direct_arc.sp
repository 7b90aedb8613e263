* {{TITLE}}
* direct arc deck of scripts/check_shift.py, one input edge in one transient
.lib "{{MODELS}}" {{SECTION}}
.include "{{NETLIST}}"
.temp {{TEMP}}
.option method=gear reltol=1e-4

* supplies
{{SUPPLIES}}
* input ramp and side inputs
{{INPUTS}}
* device under test and load
xdut {{PORTS}} {{CELL}}
cload {{OUTPUT}} 0 {{LOAD}}

.tran {{STEP}} {{STOP}} 0 {{MAX_STEP}}
.meas tran delay trig v({{INPUT}}) val={{INPUT_MID}} {{INPUT_EDGE}}=1 targ v({{OUTPUT}}) val={{OUTPUT_MID}} {{OUTPUT_EDGE}}=1
.meas tran before find v({{OUTPUT}}) at={{START}}
.meas tran after find v({{OUTPUT}}) at={{END}}

.control
set num_threads=1
run
quit
.endc
.end
