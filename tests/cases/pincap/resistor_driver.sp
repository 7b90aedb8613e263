* Pin {{PIN}} of {{CELL}} beside ideal capacitors of its written rise and fall capacitance, each driven by one step through equal resistors
.lib "{{MODELS}}" tt
.temp 25
.option noinit klu method=gear reltol=1e-4

{{DUT}}
xdut {{PORTS}} {{CELL}}
{{SUPPLIES}}
{{SIDE}}
cload {{OUTPUT_NODE}} 0 {{LOAD}}

* one step source and three equal resistors
vstep step 0 pulse(0 {{VDD}} {{START}} 1p 1p {{WIDTH}} 1)
rpin step {{PIN_NODE}} {{OHMS}}
rrise step rise {{OHMS}}
crise rise 0 {{RISE_CAP}}
rfall step fall {{OHMS}}
cfall fall 0 {{FALL_CAP}}

.control
set num_threads=1
tran 0.2p {{STOP}} 0 2p
meas tran pin_rise when v({{PIN_NODE}})={{MID_RISE}} rise=1
meas tran cap_rise when v(rise)={{MID_RISE}} rise=1
meas tran pin_fall when v({{PIN_NODE}})={{MID_FALL}} fall=1
meas tran cap_fall when v(fall)={{MID_FALL}} fall=1
meas tran pin_rise_slew trig v({{PIN_NODE}}) val={{LOW_RISE}} rise=1 targ v({{PIN_NODE}}) val={{HIGH_RISE}} rise=1
meas tran cap_rise_slew trig v(rise) val={{LOW_RISE}} rise=1 targ v(rise) val={{HIGH_RISE}} rise=1
meas tran pin_fall_slew trig v({{PIN_NODE}}) val={{HIGH_FALL}} fall=1 targ v({{PIN_NODE}}) val={{LOW_FALL}} fall=1
meas tran cap_fall_slew trig v(fall) val={{HIGH_FALL}} fall=1 targ v(fall) val={{LOW_FALL}} fall=1
echo fsig 0 pin_rise $&pin_rise
echo fsig 0 cap_rise $&cap_rise
echo fsig 0 pin_fall $&pin_fall
echo fsig 0 cap_fall $&cap_fall
echo fsig 0 pin_rise_slew $&pin_rise_slew
echo fsig 0 cap_rise_slew $&cap_rise_slew
echo fsig 0 pin_fall_slew $&pin_fall_slew
echo fsig 0 cap_fall_slew $&cap_fall_slew
quit
.endc
.end
