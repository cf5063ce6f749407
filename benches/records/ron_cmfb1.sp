OPHAB CMFB1 switch on-resistance
.include build/netlist/ophab_cmfb1.spice
.include build/netlist/ophab_clkgen.spice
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
xbiasfast iref vdd pda pdab vbptf vb1f vbnf vbncf vbplf vref1f vb2f vcmof vcmif vb1f vcmif vdd 0 vclampf ophab_bias
xmrc ireflp mset vrefsupply vrefsupply sg13_lv_pmos w=4u l=1u ng=1
xbiaslp ireflp 0 pda pdab vbptl vb1l vbnl vbncl vbpll vref1l vb2l vcmol vcmil vb1l vcmil vdd 0 vclampl ophab_bias

* copy the bias levels, so the readings do not load the bias cell
evb1f vb1fc 0 vb1f 0 1
evb1l vb1lc 0 vb1l 0 1
evref1f vref1fc 0 vref1f 0 1
evref1l vref1lc 0 vref1l 0 1

* clocks from the stage's own clock generator, released at 30 ns so that the refresh hold ends
* before the p1 at 400 ns, each driving two cells
* as it drives CMFB1 and CMFB2 in the stage
vp1 p1 0 pulse(0 {vdd} 0 0.2n 0.2n 47.6n 100n)
vp2 p2 0 pulse(0 {vdd} 50n 0.2n 0.2n 47.6n 100n)
vpd pd 0 pwl(0 {vdd} 30n {vdd} 30.2n 0)
vmode mode 0 {vdd}
xclkf p1 p2 mode pd p1e p1eb p1d p1db p2d p2db cmr cmrb cmx cmxb modeq modeqb pdaf pdabf vdd 0 cmrh cmxh vclampf ophab_clkgen
xclkl p1 p2 mode pd p1e2 p1eb2 p1d2 p1db2 p2d2 p2db2 cmrl cmrbl cmxl cmxbl modeq2 modeqb2 pdal pdabl vdd 0 cmrhl cmxhl vclampl ophab_clkgen

* swept terminal, 0.1 to 1.0 V, one level in each period from 400 ns
vlevel level 0 pwl(0 0.1
+ 498.5n 0.1 498.7n 0.2
+ 598.5n 0.2 598.7n 0.3
+ 698.5n 0.3 698.7n 0.4
+ 798.5n 0.4 798.7n 0.5
+ 898.5n 0.5 898.7n 0.6
+ 998.5n 0.6 998.7n 0.7
+ 1098.5n 0.7 1098.7n 0.8
+ 1198.5n 0.8 1198.7n 0.9
+ 1298.5n 0.9 1298.7n 1.0)

* refresh readings: ap at the swept reference, bp at vb1
xrf level level vb1fc level vb1fc cmrh cmrb cmxh cmxb vdd 0 ophab_cmfb1
vrfa xrf.ap level 5m
vrfb xrf.bp vb1fc 5m
xrl level level vb1lc level vb1lc cmrhl cmrbl cmxhl cmxbl vdd 0 ophab_cmfb1
vrla xrl.ap level 5m
vrlb xrl.bp vb1lc 5m

* share readings: o1 and ctl1 at the swept level
xsf level level level vref1fc vb1fc cmrh cmrb cmxh cmxb vdd 0 ophab_cmfb1
vsfa xsf.ap level 5m
vsfb xsf.bp level 5m
xsl level level level vref1lc vb1lc cmrhl cmrbl cmxhl cmxbl vdd 0 ophab_cmfb1
vsla xsl.ap level 5m
vslb xsl.bp level 5m

.option method=gear reltol=1e-4
.control
set num_threads=1
tran 0.1n 1400n
let index = 0
while index < 10
  let mv = 100*(index + 1)
  let refresh = 440e-9 + 100e-9*index
  let share = 490e-9 + 100e-9*index
  meas tran ia_share_fast find i(vsfa) at=$&share
  meas tran ib_share_fast find i(vsfb) at=$&share
  meas tran ia_share_lp find i(vsla) at=$&share
  meas tran ib_share_lp find i(vslb) at=$&share
  meas tran ia_refresh_fast find i(vrfa) at=$&refresh
  meas tran ib_refresh_fast find i(vrfb) at=$&refresh
  meas tran ia_refresh_lp find i(vrla) at=$&refresh
  meas tran ib_refresh_lp find i(vrlb) at=$&refresh
  meas tran vb1_fast find v(vb1f) at=$&refresh
  meas tran vb1_lp find v(vb1l) at=$&refresh
  meas tran cmr_high find v(cmrh) at=$&refresh
  meas tran cmx_high find v(cmxh) at=$&share
  meas tran level_at_refresh find v(level) at=$&refresh
  meas tran level_at_share find v(level) at=$&share
  echo "level_mv = $&mv"
  print vb1_fast vb1_lp cmr_high cmx_high level_at_refresh level_at_share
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
