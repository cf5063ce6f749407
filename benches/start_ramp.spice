* OPHAB start from a discharged stage

* Start every capacitor that has no DC path at 0 V, as a stage left unpowered
* does. The supply ramps from 0 V with pd low, so the stage starts from this.
.ic v(xdut.ctl1)=0 v(xdut.ctl2)=0 v(voutp)=0 v(voutn)=0
.ic v(xdut.xp)=0 v(xdut.xn)=0 v(xdut.xcore.vcmi)=0
.ic v(xdut.xcore.bp)=0 v(xdut.xcore.bn)=0 v(xdut.vcmo)=0
.ic v(nextp)=0 v(nextn)=0
