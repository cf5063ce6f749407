OPHAB CMFB2 switch on-resistance
.include build/netlist/ophab_cmfb2.spice
.include build/netlist/ophab_bias.spice

* supplies and reference current
vvdd vdd 0 {vdd}
vrefsupply vrefsupply 0 {vdd}
iset mset 0 10u
xmra mset mset vrefsupply vrefsupply sg13_lv_pmos w=4u l=1u ng=1
xmrb iref mset vrefsupply vrefsupply sg13_lv_pmos w=4u l=1u ng=1
cmset mset 0 100f

* bias in both modes
vpda pda 0 0
vpdab pdab 0 {vdd}
xbiasfast iref vdd pda pdab vbptf vb1f vbnf vbncf vbplf vref1f vb2f vcmof vcmif vb1f vcmif vdd 0 ophab_bias
xmrc ireflp mset vrefsupply vrefsupply sg13_lv_pmos w=4u l=1u ng=1
xbiaslp ireflp 0 pda pdab vbptl vb1l vbnl vbncl vbpll vref1l vb2l vcmol vcmil vb1l vcmil vdd 0 ophab_bias

* copy the bias levels, so the readings do not load the bias cell
evb2f vb2fc 0 vb2f 0 1
evb2l vb2lc 0 vb2l 0 1
evcmof vcmofc 0 vcmof 0 1
evcmol vcmolc 0 vcmol 0 1

* share in the first on phase, refresh in the second, through kit inverters
vxs xs 0 pulse(0 {vdd} 100n 0.2n 0.2n 47.8n 200n)
vrs rs 0 pulse(0 {vdd} 150n 0.2n 0.2n 47.8n 200n)
xinvx cmxb xs vdd 0 sg13g2_inv_2
xinvxb cmx cmxb vdd 0 sg13g2_inv_2
xinvr cmrb rs vdd 0 sg13g2_inv_2
xinvrb cmr cmrb vdd 0 sg13g2_inv_2

* swept terminal
.param level=0.5
vlevel level 0 {level}

* refresh readings: ap at the swept reference, bp at vb2
xrf level level vb2fc level vb2fc cmr cmrb cmx cmxb vdd 0 ophab_cmfb2
vrfa xrf.ap level 5m
vrfb xrf.bp vb2fc 5m
xrl level level vb2lc level vb2lc cmr cmrb cmx cmxb vdd 0 ophab_cmfb2
vrla xrl.ap level 5m
vrlb xrl.bp vb2lc 5m

* share readings: outputs and ctl2 at the swept level
xsf level level level vcmofc vb2fc cmr cmrb cmx cmxb vdd 0 ophab_cmfb2
vsfa xsf.ap level 5m
vsfb xsf.bp level 5m
xsl level level level vcmolc vb2lc cmr cmrb cmx cmxb vdd 0 ophab_cmfb2
vsla xsl.ap level 5m
vslb xsl.bp level 5m

.option method=gear reltol=1e-4
.control
set num_threads=1
let levels = vector(10)*0.1 + 0.1
let index = 0
while index < length(levels)
  let now = levels[index]
  alterparam level = $&now
  reset
  tran 0.1n 200n
  meas tran ia_share_fast find i(vsfa) at=140n
  meas tran ib_share_fast find i(vsfb) at=140n
  meas tran ia_share_lp find i(vsla) at=140n
  meas tran ib_share_lp find i(vslb) at=140n
  meas tran ia_refresh_fast find i(vrfa) at=190n
  meas tran ib_refresh_fast find i(vrfb) at=190n
  meas tran ia_refresh_lp find i(vrla) at=190n
  meas tran ib_refresh_lp find i(vrlb) at=190n
  meas tran vb2_fast find v(vb2f) at=190n
  meas tran vb2_lp find v(vb2l) at=190n
  let mv = floor(now*1000 + 0.5)
  echo "level_mv = $&mv"
  print vb2_fast vb2_lp
  let r1 = abs(5m/ia_refresh_fast)
  let r2 = abs(5m/ib_refresh_fast)
  let r3 = abs(5m/ia_share_fast)
  let r4 = abs(5m/ib_share_fast)
  let r5 = abs(5m/ia_refresh_lp)
  let r6 = abs(5m/ib_refresh_lp)
  let r7 = abs(5m/ia_share_lp)
  let r8 = abs(5m/ib_share_lp)
  echo "ron_mr1_fast_$&mv = $&r1"
  echo "ron_mr2_fast_$&mv = $&r2"
  echo "ron_mr5_fast_$&mv = $&r3"
  echo "ron_mr6_fast_$&mv = $&r4"
  echo "ron_mr1_lp_$&mv = $&r5"
  echo "ron_mr2_lp_$&mv = $&r6"
  echo "ron_mr5_lp_$&mv = $&r7"
  echo "ron_mr6_lp_$&mv = $&r8"
  let index = index + 1
end
.endc
.end
