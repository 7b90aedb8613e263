* state {{STATE}}: {{INPUT}} to {{OUTPUT}}, {{SENSE}}, side {{SIDE}}
{{ALTER_SIDE}}
compose slews{{VECTOR}} values {{SLEWS}}
compose loads{{VECTOR}} values {{LOADS}}
let k = 0
while k < {{COUNT}}
  let p = {{STATE}}*10000 + {{FIRST}}k
  let ramp = slews{{VECTOR}}[k] * {{RAMP_FACTOR}}
  let c = loads{{VECTOR}}[k]
  let hold = ramp + {{SETTLE_BASE}} + {{SETTLE_OHMS}} * (c + {{SETTLE_CAP}})
  let edge2 = {{START}} + ramp + hold
  let settled = edge2 + ramp + hold
  let charged1 = {{START}} + ramp * {{CHARGE_RISE}}
  let charged2 = edge2 + ramp * {{CHARGE_FALL}}
  let stop = settled + 10p
  let step = ramp / 20
  let most = ramp / 20 + 5p
  alter @v{{INPUT}}[pulse] = [ 0 {{VDD}} {{START}} $&ramp $&ramp $&hold 1 ]
  alter cload = $&c
  tran $&step $&stop 0 $&most
  meas tran delay1 trig v({{INPUT}}) val={{IN_RISE}} rise=1 targ v({{OUTPUT}}) val={{OUT1_MID}} {{EDGE1}}=1
  meas tran slew1 trig v({{OUTPUT}}) val={{OUT1_FROM}} {{EDGE1}}=1 targ v({{OUTPUT}}) val={{OUT1_TO}} {{EDGE1}}=1
  meas tran delay2 trig v({{INPUT}}) val={{IN_FALL}} fall=1 targ v({{OUTPUT}}) val={{OUT2_MID}} {{EDGE2}}=1 td=$&edge2
  meas tran slew2 trig v({{OUTPUT}}) val={{OUT2_FROM}} {{EDGE2}}=1 td=$&edge2 targ v({{OUTPUT}}) val={{OUT2_TO}} {{EDGE2}}=1 td=$&edge2
  meas tran charge1 integ i(v{{INPUT}}) from={{START}} to=$&charged1
  meas tran charge2 integ i(v{{INPUT}}) from=$&edge2 to=$&charged2
  meas tran whole1 integ i(v{{INPUT}}) from={{START}} to=$&edge2
  meas tran whole2 integ i(v{{INPUT}}) from=$&edge2 to=$&settled
  meas tran level1 find v({{OUTPUT}}) at=$&edge2
  meas tran level2 find v({{OUTPUT}}) at=$&settled
  echo fsig $&p delay1 $&delay1
  echo fsig $&p slew1 $&slew1
  echo fsig $&p delay2 $&delay2
  echo fsig $&p slew2 $&slew2
  echo fsig $&p charge1 $&charge1
  echo fsig $&p charge2 $&charge2
  echo fsig $&p whole1 $&whole1
  echo fsig $&p whole2 $&whole2
  echo fsig $&p level1 $&level1
  echo fsig $&p level2 $&level2
  destroy all
  let k = k + 1
end
