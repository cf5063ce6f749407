OPHAB loop_fast bench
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
.param held_mode=1
.include benches/loop.spice

* The last p2 ends at 2198 ns and the last p1 at 2148 ns.
.control
set p2_index = 2197
set p1_index = 2147
set sweep_start = 10k
tran 1n 2200n 0 2n
.endc
.include benches/loop_run.spice
.end
