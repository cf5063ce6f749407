OPHAB wake bench
.include build/netlist/ophab_ota.spice
.include build/netlist/ophab_cmfb1.spice
.include build/netlist/ophab_cmfb2.spice
.include build/netlist/ophab_bias.spice
.include build/netlist/ophab_bsw.spice
.include build/netlist/ophab_scnet.spice
.include build/netlist/ophab_clkgen.spice
.include top/ophab.spice
.include benches/fixture.spice
.include benches/stim/wake.inc

* stage
vsupplysource vsupply 0 {vdd}
xdut vinp vinn voutp voutn p1 p2 mode pd iref vdd 0 ophab
.include benches/start.spice

* Widen the fixture's shunt, which drains the held CMFB nodes asleep through
* every device terminal on them. The power-down start of this deck converges
* with it at ss_cold.
.option rshunt=1e13
.option method=gear reltol=1e-4 klu
.control
set wr_singlescale
set wr_vecnames
save voutp voutn vid p2 pd mode xdut.o1p xdut.o1n xdut.ctl1 xdut.ctl2 xdut.vb1 xdut.vb2
tran 0.5n 25404n 0 4n
let vod = v(voutp) - v(voutn)
let h1 = (v(xdut.o1p) + v(xdut.o1n))/2 - v(xdut.ctl1)
let h2 = (v(voutp) + v(voutn))/2 - v(xdut.ctl2)
let ctl1 = v(xdut.ctl1)
let ctl2 = v(xdut.ctl2)
let vb1 = v(xdut.vb1)
let vb2 = v(xdut.vb2)
wrdata phases.txt vod vid p2 pd mode h1 h2 ctl1 ctl2 vb1 vb2
.endc
.end
