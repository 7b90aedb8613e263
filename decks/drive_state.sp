* drive of state {{STATE}}: {{INPUT}} to {{OUTPUT}}, {{SENSE}}, side {{SIDE}}
{{ALTER_SIDE}}
compose slews{{STATE}} values {{SLEWS}}
compose loads{{STATE}} values {{LOADS}}
let p = {{STATE}}*10000
let ramp = slews{{STATE}}[0] * {{RAMP_FACTOR}}
let c = loads{{STATE}}[0]
let hold = ramp + {{SETTLE_BASE}} + {{SETTLE_OHMS}} * (c + {{SETTLE_CAP}})
let edge2 = {{START}} + ramp + hold
let stop = edge2 + ramp + hold + 10p
let step = ramp / 20
* Let the step grow over the long probe hold, where only the settling time is read
let most = hold / 500
alter @v{{INPUT}}[pulse] = [ 0 {{VDD}} {{START}} $&ramp $&ramp $&hold 1 ]
alter cload = $&c
tran $&step $&stop 0 $&most
meas tran settle1 trig v({{INPUT}}) val={{IN_RISE}} rise=1 targ v({{OUTPUT}}) val={{SETTLE1}} {{EDGE1}}=1
meas tran settle2 trig v({{INPUT}}) val={{IN_FALL}} fall=1 targ v({{OUTPUT}}) val={{SETTLE2}} {{EDGE2}}=1 td=$&edge2
echo fsig $&p settle1 $&settle1
echo fsig $&p settle2 $&settle2
destroy all
