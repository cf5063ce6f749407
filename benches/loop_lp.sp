OPHAB loop_lp bench
.include build/netlist/ophab_ota.spice
.include build/netlist/ophab_cmfb1.spice
.include build/netlist/ophab_cmfb2.spice
.include build/netlist/ophab_bias.spice
.include build/netlist/ophab_bsw.spice
.include build/netlist/ophab_scnet.spice
.include build/netlist/ophab_clkgen.spice
.include top/ophab.spice
.include benches/fixture.spice
.include benches/stim/loop_lp.inc
.param held_mode=0
.include benches/loop.spice

* The last p2 ends at 4998 ns and the last p1 at 4798 ns.
.control
set p2_index = 4997
set p1_index = 4797
set sweep_start = 2k
tran 1n 5000n 0 2n
.endc
.include benches/loop_run.spice
.end
