* OPHAB loop bench netlist

* held states, all paths open for the transient
.param hold_r=1e15 hold_r1=1e15 hold_r2=1e15 hold_rm=1e15 hold_l=1e-9
.param held_p1=0 held_p2=0 held_pd=1
.include benches/hold_p2.spice
.include benches/hold_p1.spice

* stage with its loops opened for injection
vsupplysource vsupply 0 {vdd}
xdut vinp vinn voutp voutn p1 p2 mode pd iref xp xn gp gn ctl1o ctl1i ctl2o ctl2i
+ o1p o1n vref1 vb1 vcmo vb2 vdd 0 ophab_core

* injection at the OTA gates and at both control inputs
vinjp gp xp dc 0 ac 0
vinjn gn xn dc 0 ac 0
iinjp 0 xp dc 0 ac 0
iinjn 0 xn dc 0 ac 0
vinj1 ctl1i ctl1o dc 0 ac 0
iinj1 0 ctl1o dc 0 ac 0
vinj2 ctl2i ctl2o dc 0 ac 0
iinj2 0 ctl2o dc 0 ac 0

* start from power-down, as benches/start.spice does for the whole stage
.ic v(ctl1o)={vdd-0.045} v(ctl2o)={vdd/2-0.17} v(voutp)={vdd/2} v(voutn)={vdd/2}
.ic v(xp)=0.15 v(xn)=0.15 v(xdut.vcmi)=0.15
.ic v(xdut.bp)={vdd/2} v(xdut.bn)={vdd/2} v(vcmo)={vdd/2}
.ic v(nextp)={vdd/2} v(nextn)={vdd/2}

* Seed each held operating point from the end of the transient. The deck sets
* every seed to the node's value there, and the operating point starts from them.
* The clock logic is seeded as well, because at ss_cold the operating point
* fails from the analog nodes alone (loop_fast at ss_cold). benches/loop_run.spice
* lists the same nodes in the same order.
.param seed1=0 seed2=0 seed3=0 seed4=0 seed5=0 seed6=0 seed7=0 seed8=0 seed9=0 seed10=0
+ seed11=0 seed12=0 seed13=0 seed14=0 seed15=0 seed16=0 seed17=0 seed18=0 seed19=0 seed20=0
+ seed21=0 seed22=0 seed23=0 seed24=0 seed25=0 seed26=0 seed27=0 seed28=0 seed29=0 seed30=0
+ seed31=0 seed32=0 seed33=0 seed34=0 seed35=0 seed36=0 seed37=0 seed38=0 seed39=0 seed40=0
+ seed41=0 seed42=0 seed43=0 seed44=0 seed45=0 seed46=0 seed47=0 seed48=0 seed49=0 seed50=0
+ seed51=0 seed52=0 seed53=0 seed54=0 seed55=0 seed56=0 seed57=0 seed58=0 seed59=0 seed60=0
+ seed61=0 seed62=0 seed63=0 seed64=0 seed65=0 seed66=0 seed67=0 seed68=0
.nodeset v(o1p)={seed1} v(o1n)={seed2} v(voutp)={seed3} v(voutn)={seed4} v(ctl1o)={seed5} v(ctl2o)={seed6}
+ v(xp)={seed7} v(xn)={seed8} v(vref1)={seed9} v(vb1)={seed10} v(vcmo)={seed11} v(vb2)={seed12}
+ v(xdut.vbpt)={seed13} v(xdut.vbn)={seed14} v(xdut.vbnc)={seed15} v(xdut.vbpl)={seed16} v(xdut.vcmi)={seed17}
+ v(xdut.xota.tail)={seed18} v(xdut.xota.fn)={seed19} v(xdut.xota.fp)={seed20} v(xdut.xota.m13)={seed21}
+ v(xdut.xota.m14)={seed22} v(nextp)={seed23} v(nextn)={seed24} v(xdut.bp)={seed25} v(xdut.bn)={seed26}
+ v(xdut.xclk.p1en)={seed27} v(xdut.xclk.p1enb)={seed28} v(xdut.xclk.p2en)={seed29}
+ v(xdut.xclk.p2enb)={seed30} v(xdut.xclk.pdb)={seed31} v(xdut.xclk.p1set)={seed32}
+ v(xdut.xclk.p2set)={seed33} v(xdut.xclk.p1gb)={seed34} v(xdut.xclk.p1g)={seed35}
+ v(xdut.xclk.p1late)={seed36} v(xdut.xclk.p1dn)={seed37} v(xdut.xclk.p1dp)={seed38}
+ v(xdut.xclk.p2gb)={seed39} v(xdut.xclk.p2g)={seed40} v(xdut.xclk.clkcount)={seed41}
+ v(xdut.xclk.cmrn)={seed42} v(xdut.xclk.cmxoff)={seed43} v(xdut.xclk.cmxon)={seed44}
+ v(xdut.xclk.cnt1)={seed45} v(xdut.xclk.run1)={seed46} v(xdut.xclk.cnt2)={seed47} v(xdut.xclk.hold2)={seed48}
+ v(xdut.xclk.cnt3)={seed49} v(xdut.xclk.run3)={seed50} v(xdut.xclk.cnt4)={seed51} v(xdut.xclk.hold4)={seed52}
+ v(xdut.xclk.cnt5)={seed53} v(xdut.xclk.run5)={seed54} v(xdut.xclk.cnt6)={seed55} v(xdut.xclk.hold6)={seed56}
+ v(xdut.xclk.mode1m)={seed57} v(xdut.xclk.mode1mb)={seed58} v(xdut.xclk.mode1s)={seed59}
+ v(xdut.xclk.mode1)={seed60} v(xdut.xclk.mode2m)={seed61} v(xdut.xclk.mode2mb)={seed62}
+ v(xdut.xclk.mode2s)={seed63} v(xdut.xclk.modeck1)={seed64} v(xdut.xclk.modeck1b)={seed65}
+ v(xdut.xclk.modeck2)={seed66} v(xdut.xclk.modeck2b)={seed67} v(xdut.xclk.pddly)={seed68}

* The transient only seeds the held operating point, so ngspice's usual
* tolerance will do.
.option method=gear reltol=1e-3

* save what the analyses read
.control
set seeds = ( o1p o1n voutp voutn ctl1o ctl2o xp xn vref1 vb1 vcmo vb2 xdut.vbpt xdut.vbn xdut.vbnc xdut.vbpl xdut.vcmi xdut.xota.tail xdut.xota.fn xdut.xota.fp xdut.xota.m13 xdut.xota.m14 nextp nextn xdut.bp xdut.bn xdut.xclk.p1en xdut.xclk.p1enb xdut.xclk.p2en xdut.xclk.p2enb xdut.xclk.pdb xdut.xclk.p1set xdut.xclk.p2set xdut.xclk.p1gb xdut.xclk.p1g xdut.xclk.p1late xdut.xclk.p1dn xdut.xclk.p1dp xdut.xclk.p2gb xdut.xclk.p2g xdut.xclk.clkcount xdut.xclk.cmrn xdut.xclk.cmxoff xdut.xclk.cmxon xdut.xclk.cnt1 xdut.xclk.run1 xdut.xclk.cnt2 xdut.xclk.hold2 xdut.xclk.cnt3 xdut.xclk.run3 xdut.xclk.cnt4 xdut.xclk.hold4 xdut.xclk.cnt5 xdut.xclk.run5 xdut.xclk.cnt6 xdut.xclk.hold6 xdut.xclk.mode1m xdut.xclk.mode1mb xdut.xclk.mode1s xdut.xclk.mode1 xdut.xclk.mode2m xdut.xclk.mode2mb xdut.xclk.mode2s xdut.xclk.modeck1 xdut.xclk.modeck1b xdut.xclk.modeck2 xdut.xclk.modeck2b xdut.xclk.pddly )
save $seeds xdut.p1d xdut.p2d xdut.cmr xdut.cmx xdut.modeq
.endc
