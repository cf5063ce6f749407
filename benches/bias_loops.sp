OPHAB bias_loops bench
.include build/netlist/ophab_bias.spice
.include build/netlist/ophab_cmfb1.spice
.include build/netlist/ophab_scnet.spice

* supplies
vvdd vdd 0 {vdd}
vrefsupply vrefsupply 0 {vdd}

* reference current from a PMOS mirror on a supply of its own
iset mset 0 10u
xmra mset mset vrefsupply vrefsupply sg13_lv_pmos w=4u l=1u ng=1
xmrb iref mset vrefsupply vrefsupply sg13_lv_pmos w=4u l=1u ng=1
cmset mset 0 100f
ciref iref 0 200f

* awake, fast mode first
vmode mode 0 {vdd}
vpda pda 0 0
vpdab pdab 0 {vdd}
xbias iref mode pda pdab vbpt vb1 vbn vbnc vbpl vref1 vb2 vcmo vcmi vb1gate vcmisource vdd 0 vclamp ophab_bias

* break the replica servo at the gate of MRT2 and the follower at its source
vinjs vb1gate vb1 dc 0 ac 0
iinjs 0 vb1 dc 0 ac 0
vinjf vcmisource vcmi dc 0 ac 0

* CMFB1 in its refresh phase, its heavier load on vb1 and vref1
vcmr cmr 0 {vdd}
vcmrb cmrb 0 0
vcmx cmx 0 0
vcmxb cmxb 0 {vdd}
xcmfb1 o1p o1n ctl1 vref1 vb1 cmr cmrb cmx cmxb vdd 0 ophab_cmfb1

* Hold o1 at vref1 and ctl1 at vb1 through 1 Mohm, which stand in for the
* first stage and keep its sense side out of both loops.
ro1p o1p vref1 1meg
ro1n o1n vref1 1meg
rctl1 ctl1 vb1 1g

* Load vcmi with the network in p1: both vcmi switches on, Cs to the inputs
* through the source and an input switch, Cf to the shorted outputs.
vp1e p1e 0 {vdd}
xnet bp bn xp xn outp outn p1e vcmi 0 ophab_scnet
vcm cm 0 {vdd/2}
rbp bp cm 500
rbn bn cm 500
routp outp cm 1k
routn outn cm 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save all

* replica servo in fast mode, voltage then current injected
alter @vinjs[acmag] = 1
ac dec 20 1k 10g
let va = v(vb1)
let vb = v(vb1gate)
let iv = i(vinjs)
wrdata vb1_fast_v.txt va vb iv
alter @vinjs[acmag] = 0
alter @iinjs[acmag] = 1
ac dec 20 1k 10g
let va = v(vb1)
let vb = v(vb1gate)
let iv = i(vinjs)
wrdata vb1_fast_i.txt va vb iv
alter @iinjs[acmag] = 0

* follower, voltage injected
alter @vinjf[acmag] = 1
ac dec 20 1k 10g
let va = v(vcmi)
let vb = v(vcmisource)
wrdata vcmi.txt va vb
alter @vinjf[acmag] = 0

* replica servo in low-power mode
alter vmode dc = 0
alter @vinjs[acmag] = 1
ac dec 20 1k 10g
let va = v(vb1)
let vb = v(vb1gate)
let iv = i(vinjs)
wrdata vb1_lp_v.txt va vb iv
alter @vinjs[acmag] = 0
alter @iinjs[acmag] = 1
ac dec 20 1k 10g
let va = v(vb1)
let vb = v(vb1gate)
let iv = i(vinjs)
wrdata vb1_lp_i.txt va vb iv

.endc
.end
