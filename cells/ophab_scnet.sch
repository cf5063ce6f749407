v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Sampling capacitor network} -1200 -260 0 0 0.5 0.5 {}
T {Sampling and feedback capacitors, vcmi switches} -820 -80 0 0 0.25 0.25 {}
T {Estimated wire loads} -820 200 0 0 0.25 0.25 {}
C {iopin.sym} -1200 -120 0 0 {name=p0 lab=bp}
C {iopin.sym} -1200 -80 0 0 {name=p1 lab=bn}
C {iopin.sym} 1200 -120 0 1 {name=p2 lab=xp}
C {iopin.sym} 1200 -80 0 1 {name=p3 lab=xn}
C {iopin.sym} 1200 -40 0 1 {name=p4 lab=outp}
C {iopin.sym} 1200 0 0 1 {name=p5 lab=outn}
C {iopin.sym} -1200 -40 0 0 {name=p6 lab=p1e}
C {iopin.sym} -1200 0 0 0 {name=p7 lab=vcmi}
C {iopin.sym} -1200 40 0 0 {name=p8 lab=vss}
N -800 0 -550 0 {lab=xn}
N -550 0 -300 0 {lab=xn}
C {lab_wire.sym} -660 0 0 0 {name=l1 lab=xn}
C {sg13g2_pr/cap_cmim.sym} -800 30 0 0 {name=CSP model=cap_cmim w=25.765u l=25.765u m=1 spiceprefix=X}
C {lab_pin.sym} -800 60 0 0 {name=l2 lab=bp}
T {Cs_p, 1.000 pF at tt, top plate on the summing node} -820 110 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cmim.sym} -550 30 0 0 {name=CFP model=cap_cmim w=18.205u l=18.205u m=1 spiceprefix=X}
C {lab_pin.sym} -550 60 0 0 {name=l3 lab=outp}
T {Cf_p, 0.500 pF at tt, sets the gain of two with Cs_p} -570 125 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -320 30 0 0 {name=MCMN l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -340 30 0 0 {name=l4 lab=p1e}
C {lab_pin.sym} -300 60 0 0 {name=l5 lab=vcmi}
N -300 30 -240 30 {lab=vss}
C {lab_pin.sym} -240 30 0 1 {name=l6 lab=vss}
T {vcmi switch, matched to MCMP} -340 140 0 0 0.12 0.12 {}
N 800 0 550 0 {lab=xp}
N 550 0 300 0 {lab=xp}
C {lab_wire.sym} 700 0 0 0 {name=l7 lab=xp}
C {sg13g2_pr/cap_cmim.sym} 800 30 0 1 {name=CSN model=cap_cmim w=25.765u l=25.765u m=1 spiceprefix=X}
C {lab_pin.sym} 800 60 0 1 {name=l8 lab=bn}
T {Cs_n, 1.000 pF at tt} 820 110 0 1 0.12 0.12 {}
C {sg13g2_pr/cap_cmim.sym} 550 30 0 1 {name=CFN model=cap_cmim w=18.205u l=18.205u m=1 spiceprefix=X}
C {lab_pin.sym} 550 60 0 1 {name=l9 lab=outn}
T {Cf_n, 0.500 pF at tt} 570 125 0 1 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 30 0 1 {name=MCMP l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 30 0 1 {name=l10 lab=p1e}
C {lab_pin.sym} 300 60 0 1 {name=l11 lab=vcmi}
N 300 30 240 30 {lab=vss}
C {lab_pin.sym} 240 30 0 0 {name=l12 lab=vss}
T {vcmi switch, 220 ohm at tt and 360 ohm at ss_hot at 0.15 V,
under 0.6 ns with the summing node, small junction there} 340 140 0 1 0.12 0.12 {}
C {capa.sym} -800 280 0 0 {name=CW3 value=6f m=1}
C {lab_pin.sym} -800 250 0 0 {name=l13 lab=bp}
C {lab_pin.sym} -800 310 0 0 {name=l14 lab=vss}
T {route and Cs_p bottom plate} -730 260 0 0 0.12 0.12 {}
C {capa.sym} -550 280 0 0 {name=CW2 value=4f m=1}
C {lab_pin.sym} -550 250 0 0 {name=l15 lab=xn}
C {lab_pin.sym} -550 310 0 0 {name=l16 lab=vss}
T {summing node route to the OTA gate} -480 260 0 0 0.12 0.12 {}
C {capa.sym} -300 280 0 0 {name=CW5 value=5f m=1}
C {lab_pin.sym} -300 250 0 0 {name=l17 lab=outp}
C {lab_pin.sym} -300 310 0 0 {name=l18 lab=vss}
T {Cf_p route to the output} -230 260 0 0 0.12 0.12 {}
C {capa.sym} 300 280 0 0 {name=CW6 value=5f m=1}
C {lab_pin.sym} 300 250 0 0 {name=l19 lab=outn}
C {lab_pin.sym} 300 310 0 0 {name=l20 lab=vss}
T {Cf_n route to the output} 370 260 0 0 0.12 0.12 {}
C {capa.sym} 550 280 0 0 {name=CW1 value=4f m=1}
C {lab_pin.sym} 550 250 0 0 {name=l21 lab=xp}
C {lab_pin.sym} 550 310 0 0 {name=l22 lab=vss}
T {summing node route to the OTA gate} 620 260 0 0 0.12 0.12 {}
C {capa.sym} 800 280 0 0 {name=CW4 value=6f m=1}
C {lab_pin.sym} 800 250 0 0 {name=l23 lab=bn}
C {lab_pin.sym} 800 310 0 0 {name=l24 lab=vss}
T {route and Cs_n bottom plate} 870 260 0 0 0.12 0.12 {}
