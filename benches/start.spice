* OPHAB start from power-down

* Start the stored charges near those of the clocked stage. The deck holds pd
* high for its first 200 ns, where these nodes have no DC path, and the
* operating point holds each at its value: o1 is clamped to vdd, so ctl1 sits
* below it by the CMFB1 charge, and the outputs at vdd/2 give the CMFB2 charge.
* Both charges are the middle of tt and ss_cold, and the refresh takes the rest.
.ic v(xdut.ctl1)={vdd-0.045} v(xdut.ctl2)={vdd/2-0.17} v(voutp)={vdd/2} v(voutn)={vdd/2}
.ic v(xdut.xp)=0.15 v(xdut.xn)=0.15 v(xdut.xcore.vcmi)=0.15
.ic v(xdut.xcore.bp)={vdd/2} v(xdut.xcore.bn)={vdd/2} v(xdut.vcmo)={vdd/2}
.ic v(nextp)={vdd/2} v(nextn)={vdd/2}
