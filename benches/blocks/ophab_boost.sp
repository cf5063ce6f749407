OPHAB boosted CMFB gate lines
.include build/netlist/ophab_cmfb1.spice
.include build/netlist/ophab_cmfb2.spice
.include build/netlist/ophab_clkgen.spice
.include build/netlist/ophab_bias.spice
.include build/netlist/ophab_bsw.spice

* supplies of the cell and the bench
vvdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* 10 MS/s phases and pd through kit buffers, pd released at 30.1 ns in p1
vp1 p1s 0 pulse(0 {vdd} 0 0.2n 0.2n 47.8n 100n)
vp2 p2s 0 pulse(0 {vdd} 50n 0.2n 0.2n 47.8n 100n)
vpd pds 0 pwl(0 {vdd} 30n {vdd} 30.2n 0)
vmode modes 0 {vdd}
xbufp1 p1 p1s vbench 0 sg13g2_buf_4
xbufp2 p2 p2s vbench 0 sg13g2_buf_4
xbufpd pd pds vbench 0 sg13g2_buf_1
xbufmode mode modes vbench 0 sg13g2_buf_1

xclk p1 p2 mode pd p1e p1eb p1d p1db p2d p2db cmr cmrb cmx cmxb modeq modeqb pda pdab vdd 0 cmrh cmxh vclamp ophab_clkgen

* bias for the clamp level, fed as in the stage from a PMOS mirror on a supply of its own
vrefsupply vrefsupply 0 {vdd}
iset mset 0 10u
xmra mset mset vrefsupply vrefsupply sg13_lv_pmos w=4u l=1u ng=1
xmrb iref mset vrefsupply vrefsupply sg13_lv_pmos w=4u l=1u ng=1
cmset mset 0 100f
ciref iref 0 200f
xbias iref modeq pda pdab vbpt vb1r vbn vbnc vbpl vref1r vb2r vcmor vcmi vb1r vcmi vdd 0 vclamp ophab_bias

* both CMFBs on the lines, as in the stage
xcmfb1 o1p o1n ctl1 vref1 vb1 cmrh cmrb cmxh cmxb vdd 0 ophab_cmfb1
xcmfb2 voutp voutn ctl2 vcmo vb2 cmrh cmrb cmxh cmxb vdd 0 ophab_cmfb2

* CMFB terminals at their working levels through 1 kohm
vo1 o1s 0 {vdd/2}
vref1s vref1s 0 {vdd/2}
vb1s vb1s 0 0.45
vout vouts 0 {vdd/2}
vcmos vcmos 0 {vdd/2}
vb2s vb2s 0 0.5
ro1p o1s o1p 1k
ro1n o1s o1n 1k
rvref1 vref1s vref1 1k
rvb1 vb1s vb1 1k
rvoutp vouts voutp 1k
rvoutn vouts voutn 1k
rvcmo vcmos vcmo 1k
rvb2 vb2s vb2 1k
rctl1 vb1s ctl1 1meg
rctl2 vb2s ctl2 1meg

* Bootstrapped switches at the top of their signal range, each opening onto a
* sampled node: the o1 short at the replica level of the bias and the output
* short at the top of the output swing.
xswo1 vref1r o1b p1e p1eb vdd 0 ophab_bsw
co1b o1b 0 100f
vouttop outtop 0 {vdd/2 + 0.25}
xswout outtop outb p1d p1db vdd 0 ophab_bsw
coutb outb 0 100f

* the other clock outputs loaded as in the stage
cl1 p1e 0 50f
cl2 p1eb 0 50f
cl3 p1d 0 50f
cl4 p1db 0 50f
cl5 p2d 0 50f
cl6 p2db 0 50f
cl7 modeq 0 20f
cl8 modeqb 0 20f
cl9 pda 0 20f
cl10 pdab 0 20f

.option method=gear reltol=1e-4 klu rshunt=1e10
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save vdd cmrh cmxh cmrb cmxb xclk.cmrbst xclk.cmxbst vclamp xclk.pdb xclk.cmxon xclk.xx2.net1
+ xclk.cmrn xclk.cmxoff o1p o1n ctl1 vref1 vb1 voutp voutn ctl2 vcmo vb2
+ xcmfb1.ap xcmfb1.an xcmfb1.bp xcmfb1.bn xcmfb2.ap xcmfb2.an xcmfb2.bp xcmfb2.bn
+ p1e p1eb p1d p1db vref1r o1b outtop outb xswo1.pgate xswo1.cbot xswo1.gate xswo1.ctop xswo1.mid
+ xswout.pgate xswout.cbot xswout.gate xswout.ctop xswout.mid
tran 0.2n 640n
echo "writing boost.txt"
wrdata boost.txt vdd cmrh cmxh cmrb cmxb xclk.cmrbst xclk.cmxbst vclamp xclk.pdb xclk.cmxon xclk.xx2.net1
+ xclk.cmrn xclk.cmxoff o1p o1n ctl1 vref1 vb1 voutp voutn ctl2 vcmo vb2
+ xcmfb1.ap xcmfb1.an xcmfb1.bp xcmfb1.bn xcmfb2.ap xcmfb2.an xcmfb2.bp xcmfb2.bn
+ p1e p1eb p1d p1db vref1r o1b outtop outb xswo1.pgate xswo1.cbot xswo1.gate xswo1.ctop xswo1.mid
+ xswout.pgate xswout.cbot xswout.gate xswout.ctop xswout.mid
.endc
.end
