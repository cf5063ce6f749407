OPHAB supply_lp bench
.include build/netlist/ophab_ota.spice
.include build/netlist/ophab_cmfb1.spice
.include build/netlist/ophab_cmfb2.spice
.include build/netlist/ophab_bias.spice
.include build/netlist/ophab_bsw.spice
.include build/netlist/ophab_scnet.spice
.include build/netlist/ophab_clkgen.spice
.include top/ophab.spice
.include benches/fixture.spice
.include benches/stim/supply_lp.inc

* stage
vsupplysource vsupply 0 {vdd}
xdut vinp vinn voutp voutn p1 p2 mode pd iref vdd 0 ophab
.include benches/start.spice

* Read only averages or levels at the end of a phase, so ngspice's usual
* tolerance will do. The settling decks keep 1e-4.
.option method=gear reltol=1e-3 klu
.control
set wr_singlescale
set wr_vecnames
save vidd#branch viref#branch
tran 0.5n 6200n 0 2n
let ivdd = i(vidd)
let iiref = i(viref)
wrdata supply.txt ivdd iiref
.endc
.end
