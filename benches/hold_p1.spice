* OPHAB p1 configuration held for small-signal runs

* Hold the boost capacitors of the switches that are on in p1, as hold_p2.spice
* does for p2. Every other node of the p1 state has a DC path: the summing nodes
* sit at vcmi, the bottom plates at the inputs, the outputs and o1 are shorted,
* and the next-stage capacitors are reset to mid-supply. hold_r1 opens these
* paths outside the p1 operating point.
bholdinp holdinp 0 v=v(vinp) + 0.87*{vdd}
rholdinp holdinp lholdinp {hold_r1}
lholdinp lholdinp xdut.xsinp.ctop {hold_l}
bholdinn holdinn 0 v=v(vinn) + 0.87*{vdd}
rholdinn holdinn lholdinn {hold_r1}
lholdinn lholdinn xdut.xsinn.ctop {hold_l}
bholdout holdout 0 v=v(voutp) + 0.87*{vdd}
rholdout holdout lholdout {hold_r1}
lholdout lholdout xdut.xsout.ctop {hold_l}
bholdo1 holdo1 0 v=v(o1p) + 0.87*{vdd}
rholdo1 holdo1 lholdo1 {hold_r1}
lholdo1 lholdo1 xdut.xso1.ctop {hold_l}
bholdrp holdrp 0 v=v(nextcm) + 0.87*{vdd}
rholdrp holdrp lholdrp {hold_r1}
lholdrp lholdrp xresetp.ctop {hold_l}
bholdrn holdrn 0 v=v(nextcm) + 0.87*{vdd}
rholdrn holdrn lholdrn {hold_r1}
lholdrn lholdrn xresetn.ctop {hold_l}
