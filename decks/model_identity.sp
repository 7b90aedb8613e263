* {{TITLE}}
* model identity deck of scripts/check_models.py, one input edge pair in each transient
.lib "{{MODELS}}" {{SECTION}}
{{SEED}}
.temp {{TEMP}}
.option noinit method=gear reltol=1e-3

* device under test
{{NETLIST}}
xdut {{PORTS}} {{CELL}}

* supplies and held inputs
{{SUPPLIES}}

* input and load
v{{INPUT}} {{INPUT}} 0 pulse(0 {{VDD}} {{START}} 10p 10p 1n 1)
cload {{OUTPUT}} 0 1f

.control
set num_threads=1
* Print the time taken so far, which is the model load
rusage
compose ramps values {{RAMPS}}
compose loads values {{LOADS}}
let k = 0
while k < {{COUNT}}
  let ramp = ramps[k]
  let c = loads[k]
  let edge2 = {{START}} + ramp + {{HOLD}}
  let stop = edge2 + ramp + {{HOLD}}
  let step = ramp / 20
  alter @v{{INPUT}}[pulse] = [ 0 {{VDD}} {{START}} $&ramp $&ramp {{HOLD}} 1 ]
  alter cload = $&c
  tran $&step $&stop 0 $&step
  meas tran first_low when v({{OUTPUT}})={{LOW}} cross=1
  meas tran first_mid when v({{OUTPUT}})={{MID}} cross=1
  meas tran first_high when v({{OUTPUT}})={{HIGH}} cross=1
  meas tran second_low when v({{OUTPUT}})={{LOW}} cross=1 td=$&edge2
  meas tran second_mid when v({{OUTPUT}})={{MID}} cross=1 td=$&edge2
  meas tran second_high when v({{OUTPUT}})={{HIGH}} cross=1 td=$&edge2
  meas tran charge integ i(v{{INPUT}}) from={{START}} to=$&stop
  meas tran level_between find v({{OUTPUT}}) at=$&edge2
  meas tran level_end find v({{OUTPUT}}) at=$&stop
  echo fsig $&k first_low $&first_low
  echo fsig $&k first_mid $&first_mid
  echo fsig $&k first_high $&first_high
  echo fsig $&k second_low $&second_low
  echo fsig $&k second_mid $&second_mid
  echo fsig $&k second_high $&second_high
  echo fsig $&k charge $&charge
  echo fsig $&k level_between $&level_between
  echo fsig $&k level_end $&level_end
  destroy all
  let k = k + 1
end
quit
.endc
.end
