OPHAB model held p2 operating point
.include @header@
.include @netlist@
.include @stdcells@
.include @root@/top/ophab.spice
.include @root@/benches/fixture.spice

* p2 held with its DC paths closed, CMFB offsets left at 0
.param held_mode=@mode@
.param hold_r=1e6 hold_r2=1e6 hold_rm=100 hold_l=1e12
.param held_p1=0 held_p2=1 held_pd=0
.include @root@/benches/hold_p2.spice

* clocks, mode and input at their p2 levels
vp1s p1s 0 0
vp2s p2s 0 {vdd}
vpds pds 0 0
vmodes modes 0 {vdd*held_mode}
vids vid 0 0

* stage with its loops opened for injection, as benches/loop.spice
vsupplysource vsupply 0 {vdd}
xdut vinp vinn voutp voutn p1 p2 mode pd iref xp xn gp gn ctl1o ctl1i ctl2o ctl2i
+ o1p o1n vref1 vb1 vcmo vb2 vdd 0 ophab_core
vinjp gp xp dc 0 ac 0
vinjn gn xn dc 0 ac 0
iinjp 0 xp dc 0 ac 0
iinjn 0 xn dc 0 ac 0
vinj1 ctl1i ctl1o dc 0
vinj2 ctl2i ctl2o dc 0

* Set the output level with a current from xp into xn. It flows through the
* 1 Mohm paths of the two Cf charges in opposite directions, so the summing
* nodes keep their common level and the loop moves vod by about -2 V per uA.
ilevel xp xn dc 0
ilevelb xn xp dc 0

* Start near the clocked stage's p2 levels at tt. Without them the operating
* point lands with the outputs at the rails.
.nodeset v(o1p)={0.59*vdd} v(o1n)={0.59*vdd} v(voutp)={vdd/2} v(voutn)={vdd/2}
+ v(ctl1o)={0.56*vdd} v(ctl2o)={0.29*vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Sweep outwards from zero output, one source for each sign, so that each
* sweep's scale rises.
dc ilevel 0 0.3u 0.05u
let vod = v(voutp) - v(voutn)
let vin = v(gp) - v(gn)
wrdata held_sweep_up.txt vod vin
dc ilevelb 0 0.3u 0.05u
let vod = v(voutp) - v(voutn)
let vin = v(gp) - v(gn)
wrdata held_sweep_down.txt vod vin

* differential loop at zero output, voltage then current injected
alter @vinjp[acmag] = 0.5
alter @vinjn[acmag] = 0.5
alter @vinjn[acphase] = 180
ac dec 20 @sweep_start@ 10g
let va = v(xp) - v(xn)
let vb = v(gp) - v(gn)
let iv = i(vinjp) - i(vinjn)
wrdata held_dm_v.txt va vb iv
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
alter @iinjp[acmag] = 0.5
alter @iinjn[acmag] = 0.5
alter @iinjn[acphase] = 180
ac dec 20 @sweep_start@ 10g
let va = v(xp) - v(xn)
let vb = v(gp) - v(gn)
let iv = i(vinjp) - i(vinjn)
wrdata held_dm_i.txt va vb iv
.endc
.end
