* OPHAB top level

* stage with loop-break pins
* xp, xn summing nodes (network side); gp, gn OTA gates
* ctl1o, ctl2o CMFB outputs; ctl1i, ctl2i OTA control inputs
.subckt ophab_core vinp vinn voutp voutn p1 p2 mode pd iref xp xn gp gn ctl1o ctl1i ctl2o ctl2i
+ o1p o1n vref1 vb1 vcmo vb2 vdd vss

* clocks and power-down
xclk p1 p2 mode pd p1e p1eb p1d p1db p2d p2db cmr cmrb cmx cmxb modeq modeqb pda pdab vdd vss cmrh cmxh vclamp ophab_clkgen

* bias, its two loop pins closed on vb1 and vcmi, and the clamp level of the boosted lines
xbias iref modeq pda pdab vbpt vb1 vbn vbnc vbpl vref1 vb2 vcmo vcmi vb1 vcmi vdd vss vclamp ophab_bias

* amplifier and common-mode loops, the CMFB NMOS gates on the boosted cmrh and cmxh
xota gp gn voutp voutn o1p o1n ctl1i ctl2i vbpt vbn vbnc vbpl pdab vdd vss ophab_ota
xcmfb1 o1p o1n ctl1o vref1 vb1 cmrh cmrb cmxh cmxb vdd vss ophab_cmfb1
xcmfb2 voutp voutn ctl2o vcmo vb2 cmrh cmrb cmxh cmxb vdd vss ophab_cmfb2

* capacitor network
xnet bp bn xp xn voutp voutn p1e vcmi vss ophab_scnet

* input sampling, late p1
xsinp vinp bp p1d p1db vdd vss ophab_bsw
xsinn vinn bn p1d p1db vdd vss ophab_bsw

* bottom-plate short in p2
xsbot bp bn p2d p2db vdd vss ophab_bsw

* output and first-stage resets
xsout voutp voutn p1d p1db vdd vss ophab_bsw
xso1 o1p o1n p1e p1eb vdd vss ophab_bsw
.ends

* stage
.subckt ophab vinp vinn voutp voutn p1 p2 mode pd iref vdd vss
xcore vinp vinn voutp voutn p1 p2 mode pd iref xp xn xp xn ctl1 ctl1 ctl2 ctl2
+ o1p o1n vref1 vb1 vcmo vb2 vdd vss ophab_core
.ends
