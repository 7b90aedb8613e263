* {{TITLE}}
* timed path deck of scripts/timed_path.py, a rising and a falling input edge in one transient
.lib "{{MODELS}}" {{SECTION}}
.temp {{TEMP}}
.option method=gear reltol=1e-4

* stage netlists
{{NETLISTS}}

* supplies
vVPWR VPWR 0 {{VDD}}
vVPB VPB 0 {{VDD}}
vVGND VGND 0 0
vVNB VNB 0 0

* input ramp
vin {{INPUT}} 0 pwl({{RAMP}})

* stages
{{STAGES}}

* wires
{{WIRES}}

* load
{{LOAD}}

.tran {{STEP}} {{STOP}} 0 {{MAX_STEP}}
.meas tran delay_rise trig v({{INPUT}}) val={{INPUT_MID_RISE}} rise=1 targ v({{OUTPUT}}) val={{OUTPUT_MID_AFTER_RISE}} td={{RISE_START}} {{OUTPUT_EDGE_AFTER_RISE}}=1
.meas tran delay_fall trig v({{INPUT}}) val={{INPUT_MID_FALL}} fall=1 targ v({{OUTPUT}}) val={{OUTPUT_MID_AFTER_FALL}} td={{FALL_START}} {{OUTPUT_EDGE_AFTER_FALL}}=1
.meas tran level_start find v({{OUTPUT}}) at={{RISE_START}}
.meas tran level_between find v({{OUTPUT}}) at={{FALL_START}}
.meas tran level_end find v({{OUTPUT}}) at={{END}}

.control
set num_threads=1
run
quit
.endc
.end
