OPHAB model stage transient
.include @header@
.include @netlist@
.include @stdcells@
.include @root@/top/ophab.spice
.include @root@/benches/fixture.spice

* stage
vsupplysource vsupply 0 {vdd}
xdut vinp vinn voutp voutn p1 p2 mode pd iref vdd 0 ophab
.include @root@/benches/start.spice

* clocks with 0.2 ns edges and 2 ns between phases, after 200 ns of power-down
.param period=@period@
vp1s p1s 0 dc 0 pulse(0 {vdd} 200n 0.2n 0.2n {period/2-2.2n} {period})
vp2s p2s 0 dc 0 pulse(0 {vdd} {200n+period/2} 0.2n 0.2n {period/2-2.2n} {period})
vpds pds 0 dc {vdd} pwl(0 {vdd} 198n {vdd} 198.2n 0)
vmodes modes 0 dc {vdd*@mode@}

* full-scale input of alternating sign, then zero
vids vid 0 dc 0 pwl(
@input@ )

* Only levels and rates are read, so ngspice's usual tolerance will do.
.option method=gear reltol=1e-3 klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save voutp voutn p1 p2 pd @tail_saves@
tran 0.1n @stop@ 0 1n
let vod = v(voutp) - v(voutn)
let tail = @tail_sum@
wrdata stage.txt vod p1 p2 pd tail
.endc
.end
