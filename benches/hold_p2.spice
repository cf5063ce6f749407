* OPHAB p2 configuration held for small-signal runs

* Reproduce the converged refresh with DC paths. Every switched-capacitor node
* floats in an operating point, where leakage of the open switches would set it,
* so each gets a path to the value that the clocked stage holds. A 1 Mohm
* resistor beats that leakage, and a 1e12 H inductor in series opens the path
* above a few hundred hertz. hold_r sets the CMFB paths, which both held phases
* share, and hold_r2 the paths of p2 alone. The loop decks start with them at
* 1e15 and hold_l = 1 nH, so the paths are open in their transients, and raise
* hold_l only for the operating point, since a 1e12 H inductor stalls a transient.

* CMFB sense capacitors charged to the reference difference. The clocked
* CMFB settles a few millivolts from it, by the charge its switches leave;
* a loop deck measures that offset at the end of its transient and sets
* vhold1off and vhold2off to it before each operating point.
bhold1 hold1 0 v=(v(o1p)+v(o1n))/2 - (v(vref1)-v(vb1))
vhold1off hold1 hold1s dc 0
rhold1 hold1s lhold1 {hold_r}
lhold1 lhold1 ctl1o {hold_l}
bhold2 hold2 0 v=(v(voutp)+v(voutn))/2 - (v(vcmo)-v(vb2))
vhold2off hold2 hold2s dc 0
rhold2 hold2s lhold2 {hold_r}
lhold2 lhold2 ctl2o {hold_l}

* feedback capacitors charged to the output common mode less vcmi
* With mismatch the amplifier's offset leaves its own charge on Cf in p2,
* which a DC path to the output alone would set at unity feedback instead.
* The loop decks measure it at the end of the last p2 and set vholdfpoff
* and vholdfnoff to it.
bholdfp holdfp 0 v=v(voutp) - v(vcmo) + v(xdut.vcmi)
vholdfpoff holdfp holdfps dc 0
rholdfp holdfps lholdfp {hold_r2}
lholdfp lholdfp xn {hold_l}
bholdfn holdfn 0 v=v(voutn) - v(vcmo) + v(xdut.vcmi)
vholdfnoff holdfn holdfns dc 0
rholdfn holdfns lholdfn {hold_r2}
lholdfn lholdfn xp {hold_l}

* bottom plates at the input common mode
rholdbp vinp lholdbp {hold_r2}
lholdbp lholdbp xdut.bp {hold_l}
rholdbn vinn lholdbn {hold_r2}
lholdbn lholdbn xdut.bn {hold_l}

* boost capacitors of the switches that are on in p2
bholdbot holdbot 0 v=v(xdut.bp) + 0.87*{vdd}
rholdbot holdbot lholdbot {hold_r2}
lholdbot lholdbot xdut.xsbot.ctop {hold_l}
bholdnp holdnp 0 v=v(voutp) + 0.87*{vdd}
rholdnp holdnp lholdnp {hold_r2}
lholdnp lholdnp xnextp.ctop {hold_l}
bholdnn holdnn 0 v=v(voutn) + 0.87*{vdd}
rholdnn holdnn lholdnn {hold_r2}
lholdnn lholdnn xnextn.ctop {hold_l}

* Force the latches of the clock logic to their running state and the mode
* synchroniser to the mode of the deck. An operating point leaves a bistable
* where it lands, and a nodeset is lost once it falls back on source stepping.
* hold_rm does for these 100 ohm paths what hold_r does above.
vholdm holdm 0 {held_mode*vdd}
vholdmb holdmb 0 {(1-held_mode)*vdd}
vholdhi holdhi 0 {vdd}
vholdlo holdlo 0 0
rholdm1 holdm lholdm1 {hold_rm}
lholdm1 lholdm1 xdut.xclk.mode1m {hold_l}
rholdm1s holdmb lholdm1s {hold_rm}
lholdm1s lholdm1s xdut.xclk.mode1s {hold_l}
rholdm2 holdm lholdm2 {hold_rm}
lholdm2 lholdm2 xdut.xclk.mode2m {hold_l}
rholdm2s holdmb lholdm2s {hold_rm}
lholdm2s lholdm2s xdut.xclk.mode2s {hold_l}
rforcep1en holdhi lforcep1en {hold_rm}
lforcep1en lforcep1en xdut.xclk.p1en {hold_l}
rforcep1enb holdlo lforcep1enb {hold_rm}
lforcep1enb lforcep1enb xdut.xclk.p1enb {hold_l}
rforcep2en holdhi lforcep2en {hold_rm}
lforcep2en lforcep2en xdut.xclk.p2en {hold_l}
rforcep2enb holdlo lforcep2enb {hold_rm}
lforcep2enb lforcep2enb xdut.xclk.p2enb {hold_l}

* hold count run out
rforcecnt1 holdlo lforcecnt1 {hold_rm}
lforcecnt1 lforcecnt1 xdut.xclk.cnt1 {hold_l}
rforcecnt2 holdhi lforcecnt2 {hold_rm}
lforcecnt2 lforcecnt2 xdut.xclk.cnt2 {hold_l}
rforcecnt3 holdlo lforcecnt3 {hold_rm}
lforcecnt3 lforcecnt3 xdut.xclk.cnt3 {hold_l}
rforcecnt4 holdhi lforcecnt4 {hold_rm}
lforcecnt4 lforcecnt4 xdut.xclk.cnt4 {hold_l}
rforcecnt5 holdlo lforcecnt5 {hold_rm}
lforcecnt5 lforcecnt5 xdut.xclk.cnt5 {hold_l}
rforcecnt6 holdhi lforcecnt6 {hold_rm}
lforcecnt6 lforcecnt6 xdut.xclk.cnt6 {hold_l}
