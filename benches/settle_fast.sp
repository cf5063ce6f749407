OPHAB settle_fast bench
.include build/netlist/ophab_ota.spice
.include build/netlist/ophab_cmfb1.spice
.include build/netlist/ophab_cmfb2.spice
.include build/netlist/ophab_bias.spice
.include build/netlist/ophab_bsw.spice
.include build/netlist/ophab_scnet.spice
.include build/netlist/ophab_clkgen.spice
.include top/ophab.spice
.include benches/fixture.spice
.include benches/stim/settle_fast.inc

* stage
vsupplysource vsupply 0 {vdd}
xdut vinp vinn voutp voutn p1 p2 mode pd iref vdd 0 ophab
.include benches/start.spice

.option method=gear reltol=1e-4 klu
.control
set wr_singlescale
set wr_vecnames
save voutp voutn vid p1 p2 xdut.o1p xdut.o1n
tran 0.5n 2904n 0 4n
let vod = v(voutp) - v(voutn)
let o1d = v(xdut.o1p) - v(xdut.o1n)
wrdata settle.txt vod vid p2 p1 o1d
.endc
.end
