OPHAB bootstrapped switch on-resistance
.include build/netlist/ophab_bsw.spice

* supply and a 10 MS/s clock through kit inverters
vvdd vdd 0 {vdd}
vclock clock 0 pulse(0 {vdd} 100n 0.2n 0.2n 47.8n 100n)
xinvon onb clock vdd 0 sg13g2_inv_2
xinvonb on onb vdd 0 sg13g2_inv_2

* swept input with 5 mV across the switch
.param level=0.5
vlevel a 0 {level}
vdrop b a 5m
xswitch a b on onb vdd 0 ophab_bsw

.option method=gear reltol=1e-4
.control
set num_threads=1
let levels = vector(7)*0.1 + 0.25
let index = 0
while index < length(levels)
  let now = levels[index]
  alterparam level = $&now
  reset
  tran 0.1n 150n
  meas tran idrop find i(vdrop) at=140n
  let mv = floor(now*1000 + 0.5)
  let r = abs(5m/idrop)
  echo "ron_ms_fast_$&mv = $&r"
  let index = index + 1
end
.endc
.end
