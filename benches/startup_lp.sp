OPHAB startup_lp bench
.include build/netlist/ophab_ota.spice
.include build/netlist/ophab_cmfb1.spice
.include build/netlist/ophab_cmfb2.spice
.include build/netlist/ophab_bias.spice
.include build/netlist/ophab_bsw.spice
.include build/netlist/ophab_scnet.spice
.include build/netlist/ophab_clkgen.spice
.include top/ophab.spice
.include benches/fixture.spice
.include benches/stim/startup_lp.inc

* stage on a supply ramped from 0 V in 1 us
vsupplysource vsupply 0 pwl(0 0 1u {vdd})
xdut vinp vinn voutp voutn p1 p2 mode pd iref vdd 0 ophab
.include benches/start_ramp.spice

.option method=gear reltol=1e-4 klu
.control
set wr_singlescale
set wr_vecnames
save voutp voutn vid p2
* 1 ns maximum step, as in the startup bench: at 4 ns the ramp at ss_cold
* stops on a time step too small for some element orders of the extraction
tran 0.5n 8804n 0 1n
let vod = v(voutp) - v(voutn)
wrdata phases.txt vod vid p2
.endc
.end
