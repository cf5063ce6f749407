OPHAB vcmi switch on-resistance
.include build/netlist/ophab_scnet.spice

* supply and a closed p1e through kit inverters
vvdd vdd 0 {vdd}
vclock clock 0 {vdd}
xinvb p1eb clock vdd 0 sg13g2_inv_2
xinv p1e p1eb vdd 0 sg13g2_inv_2

* swept input common mode with 5 mV across MCMP
.param level=0.1
vlevel vcmi 0 {level}
vdrop xp vcmi 5m
xnet vcmi vcmi xp vcmi vcmi vcmi p1e vcmi 0 ophab_scnet

.option method=gear reltol=1e-4
.control
set num_threads=1
let levels = vector(6)*0.05
let index = 0
while index < length(levels)
  let now = levels[index]
  alterparam level = $&now
  reset
  tran 0.1n 20n
  meas tran idrop find i(vdrop) at=19n
  let mv = floor(now*1000 + 0.5)
  let r = abs(5m/idrop)
  echo "ron_mcmp_fast_$&mv = $&r"
  let index = index + 1
end
.endc
.end
