* {{TITLE}}
* fsig deck for combinational arcs, rendered by fsig char
* simulator {{NGSPICE_VERSION}}
* models {{MODEL_FINGERPRINT}}
.lib "{{MODELS}}" {{SECTION}}
.temp {{TEMP}}
.option noinit klu method=gear reltol=1e-3 trtol=0.15 chgtol=1e-16 abstol=1e-13
{{MISMATCH}}

* device under test, written in full
{{DUT}}
xdut {{PORTS}} {{CELL}}

* supplies
{{SUPPLIES}}

* inputs and load
{{INPUTS}}
cload {{OUTPUT}} 0 1f

.control
set num_threads=1
{{BODY}}
quit
.endc
.end
