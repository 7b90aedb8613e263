* {{TITLE}}
* direct Monte Carlo deck of scripts/direct_mc.py, every checked point a transient of its own
* simulator {{SIMULATOR}}
* models {{MODEL_FINGERPRINT}}
* netlist {{NETLIST_FINGERPRINT}}
.lib "{{MODELS}}" {{SECTION}}
{{SEED}}
.temp {{TEMP}}
.option noinit klu method=gear reltol=1e-3 trtol=0.15 chgtol=1e-16 abstol=1e-13

* device under test, included unchanged so that a seed draws what it draws in the product decks
.include "{{NETLIST}}"
xdut {{PORTS}} {{CELL}}

* supplies
{{SUPPLIES}}

* inputs and load
{{INPUTS}}
cload {{OUTPUT}} 0 1f

.control
set num_threads=1
{{POINTS}}
quit
.endc
.end
