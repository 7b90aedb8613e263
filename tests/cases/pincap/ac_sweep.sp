* Small-signal input capacitance of {{CELL}} pin {{PIN}} across its swing
.lib "{{MODELS}}" tt
.temp 25
.option noinit klu

{{DUT}}
xdut {{PORTS}} {{CELL}}
{{SUPPLIES}}
{{SIDE}}
vin {{PIN_NODE}} 0 dc 0 ac 1
cload {{OUTPUT_NODE}} 0 {{LOAD}}

.control
set num_threads=1
let k = 0
while k <= {{STEPS}}
  let bias = {{VDD}} * k / {{STEPS}}
  alter vin dc = $&bias
  ac lin 1 1meg 1meg
  let farads = -imag(i(vin)) / (2 * pi * 1e6)
  echo fsig $&k cap $&farads
  destroy all
  let k = k + 1
end
quit
.endc
.end
