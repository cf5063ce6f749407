ophab_clkgen block bench
.include build/netlist/ophab_clkgen.spice

* supply the cell and the clock buffers separately
vvdd vdd 0 {vdd}
vidd vdd vddcell 0
vclk vclk 0 {vdd}

* drive the 10 MS/s phases through kit buffers
vp1 p1src 0 pulse(0 {vdd} 0 0.2n 0.2n 47.8n 100n)
vp2 p2src 0 pulse(0 {vdd} 50n 0.2n 0.2n 47.8n 100n)
xbuf1 p1 p1src vclk 0 sg13g2_buf_4
xbuf2 p2 p2src vclk 0 sg13g2_buf_4

* enter pd in p2 and in p1, release it at the end of p1, just before p1 and in p2
vpd pd 0 pwl(0 {vdd} 548n {vdd} 548.2n 0 1270n 0 1270.2n {vdd} 1899.5n {vdd} 1899.7n 0
+ 2420n 0 2420.2n {vdd} 2575n {vdd} 2575.2n 0)

* drop mode while asleep and raise it while running
vmode mode 0 pwl(0 {vdd} 1500n {vdd} 1500.2n 0 2230n 0 2230.2n {vdd})

* clamp gate of the boosted lines near the level that ophab_bias gives it at ss_cold
vvclamp vclamp 0 0.9

xdut p1 p2 mode pd p1e p1eb p1d p1db p2d p2db cmr cmrb cmx cmxb modeq modeqb pda pdab vddcell 0 cmrh cmxh vclamp ophab_clkgen

* load the outputs, the boosted lines with the NMOS gates of both CMFBs
cl1 p1e 0 50f
cl2 p1eb 0 50f
cl3 p1d 0 50f
cl4 p1db 0 50f
cl5 p2d 0 50f
cl6 p2db 0 50f
cl7 cmr 0 20f
cl8 cmrb 0 20f
cl9 cmx 0 20f
cl10 cmxb 0 20f
cl11 modeq 0 20f
cl12 modeqb 0 20f
cl13 pda 0 20f
cl14 pdab 0 20f
cl15 cmrh 0 60f
cl16 cmxh 0 60f

.option method=gear reltol=1e-4
.tran 0.05n 2950n 0 1n
.save v(p1) v(p2) v(pd) v(mode) v(p1e) v(p1eb) v(p1d) v(p1db) v(p2d) v(p2db) v(cmr) v(cmrb)
+ v(cmx) v(cmxb) v(modeq) v(modeqb) v(pda) v(pdab) i(vidd)
+ v(xdut.p1en) v(xdut.p2en) v(xdut.p1gb) v(xdut.p1g) v(xdut.p2gb) v(xdut.p2g) v(xdut.p1late)
+ v(xdut.p1dn) v(xdut.clkcount) v(xdut.run1) v(xdut.hold2) v(xdut.run3) v(xdut.hold4) v(xdut.run5)
+ v(xdut.hold6) v(xdut.cmrn) v(xdut.cmxoff) v(xdut.cmxon) v(xdut.modeck1) v(xdut.modeck2) v(xdut.mode1)

.control
* write the waveforms for meas.clkgen
set wr_singlescale
set wr_vecnames
option numdgt=7
run
echo "writing clkgen.txt"
wrdata clkgen.txt v(p1) v(p2) v(pd) v(mode) v(p1e) v(p1eb) v(p1d) v(p1db) v(p2d) v(p2db)
+ v(cmr) v(cmrb) v(cmx) v(cmxb) v(modeq) v(modeqb) v(pda) v(pdab) i(vidd)
+ v(xdut.p1en) v(xdut.p2en) v(xdut.p1gb) v(xdut.p1g) v(xdut.p2gb) v(xdut.p2g) v(xdut.p1late)
+ v(xdut.p1dn) v(xdut.clkcount) v(xdut.run1) v(xdut.hold2) v(xdut.run3) v(xdut.hold4) v(xdut.run5)
+ v(xdut.hold6) v(xdut.cmrn) v(xdut.cmxoff) v(xdut.cmxon) v(xdut.modeck1) v(xdut.modeck2) v(xdut.mode1)
.endc

.end
