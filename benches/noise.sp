OPHAB noise bench
.include build/netlist/ophab_ota.spice
.include build/netlist/ophab_cmfb1.spice
.include build/netlist/ophab_cmfb2.spice
.include build/netlist/ophab_bias.spice
.include build/netlist/ophab_bsw.spice
.include build/netlist/ophab_scnet.spice
.include build/netlist/ophab_clkgen.spice
.include top/ophab.spice
.include benches/fixture.spice
.include benches/stim/loop_fast.inc
.param held_mode=1 hold_r=1e6 hold_r2=1e6 hold_rm=100 hold_l=1e12
.param held_p1=0 held_p2=1 held_pd=0
.include benches/hold_p2.spice

* stage held in p2
vsupplysource vsupply 0 {vdd}
xdut vinp vinn voutp voutn p1 p2 mode pd iref xp xn gp gn ctl1o ctl1i ctl2o ctl2i
+ o1p o1n vref1 vb1 vcmo vb2 vdd 0 ophab_core

* loops closed, the gate sources serve as the noise input
vinjp gp xp dc 0 ac 1
vinjn gn xn dc 0
vinj1 ctl1i ctl1o dc 0
vinj2 ctl2i ctl2o dc 0

.control
op
noise v(voutp,voutn) vinjp dec 20 1k 10g
setplot noise2
print onoise_total > noise.txt
.endc
.end
