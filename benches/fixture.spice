* OPHAB bench fixture

* supplies of the bench
vbench vbench 0 {vdd}
vrefsupply vrefsupply 0 {vdd}
vidd vsupply vdd 0

* reference current from a PMOS mirror
iset mset 0 10u
xmra mset mset vrefsupply vrefsupply sg13_lv_pmos w=4u l=1u ng=1
xmrb irefm mset vrefsupply vrefsupply sg13_lv_pmos w=4u l=1u ng=1
viref irefm iref 0

* Give the mirror nodes the capacitance of a bench route, which also keeps
* the mirror from stalling the time step when iref opens or closes.
cmset mset 0 100f
cirefm irefm 0 200f

* clocks, mode and power-down through kit buffers
xbufp1 p1 p1s vbench 0 sg13g2_buf_4
xbufp2 p2 p2s vbench 0 sg13g2_buf_4
xbufmode mode modes vbench 0 sg13g2_buf_1
xbufpd pd pds vbench 0 sg13g2_buf_1
xinvp1 p1b p1 vbench 0 sg13g2_inv_2
xinvp2 p2b p2 vbench 0 sg13g2_inv_2

* inputs through 200 ohm
bsourcep vinps 0 v={vdd/2} + v(vid)/2
bsourcen vinns 0 v={vdd/2} - v(vid)/2
rsourcep vinps vinp 200
rsourcen vinns vinn 200

* next stage, sampled in p2 and reset to mid-supply in p1
vnextcm nextcm 0 {vdd/2}
xnextp voutp nextp p2 p2b vbench 0 ophab_bsw
xnextn voutn nextn p2 p2b vbench 0 ophab_bsw
xresetp nextcm nextp p1 p1b vbench 0 ophab_bsw
xresetn nextcm nextn p1 p1b vbench 0 ophab_bsw
xloadp nextp 0 cap_cmim w=25.8u l=25.8u
xloadn nextn 0 cap_cmim w=25.8u l=25.8u

* A 10 Gohm shunt from every node to ground. It keeps the matrix regular at
* ss_cold, where off devices leave nodes of the logic and the bias cell asleep
* with almost no conductance: the power-down operating points of settle_fast
* and settle_lp fail there with 100 Gohm (gmin and source stepping, trouble
* with node mset) and converge with 10 Gohm. It places no stored charge, which
* the deck sets by .ic. ngspice places the shunt on every node, the internal
* nodes of each device included, so a node on many device terminals drains
* through many of them: asleep, ctl2 on the gates of the extracted Mc fingers
* loses about 0.85 nA. The wake decks, which report the held drift, widen it.
.option rshunt=1e10

* The transient decks solve with KLU (.option klu in each deck). With the
* extracted CMFBs the default solver finds no power-down operating point at
* ss_cold, and KLU does. The loop decks keep the default solver, because their
* held operating points at ss_cold converge with it and fail with KLU, and so
* does the noise deck, since KLU breaks .noise.
