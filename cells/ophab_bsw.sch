v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bootstrapped NMOS switch} -1200 -760 0 0 0.5 0.5 {}
T {While on, the gates of MS, MIN and MPD2 sit vdd + a above vss (2.0 V at ff_hot and a = 0.85 V).
The inverted channel holds their oxide at about vdd, so of their voltages only the gate-to-bulk one exceeds the kit's rating.
At 1.32 V, MPD1's gate-source and MPU's drain-source voltages also exceed the kit's 1.6 V and 1.5 V ratings at turn-on,
and MIN's drain-source voltage exceeds 1.5 V in the o1 switch at the first p1 after a release, which closes it on o1 held at vdd.} -1200 -690 0 0 0.18 0.18 {}
T {Pass-device gate drive} -800 -560 0 0 0.25 0.25 {}
T {Boost capacitor} -340 -560 0 0 0.25 0.25 {}
T {Boost pass device} 240 -560 0 0 0.25 0.25 {}
T {Main switch} 740 -240 0 0 0.25 0.25 {}
T {Turn-off} 480 -60 0 0 0.25 0.25 {}
T {Estimated wire loads} -800 380 0 0 0.25 0.25 {}
C {iopin.sym} -1200 -560 0 0 {name=p0 lab=a}
C {iopin.sym} 1200 -560 0 1 {name=p1 lab=b}
C {iopin.sym} -1200 -520 0 0 {name=p2 lab=on}
C {iopin.sym} -1200 -480 0 0 {name=p3 lab=onb}
C {iopin.sym} -1200 -440 0 0 {name=p4 lab=vdd}
C {iopin.sym} -1200 -400 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -720 -420 0 0 {name=MPU l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -740 -420 0 0 {name=l1 lab=on}
N -700 -450 -700 -480 {lab=vdd}
C {lab_pin.sym} -700 -480 0 0 {name=l2 lab=vdd}
N -700 -420 -700 -450 {lab=vdd}
N -700 -390 -700 -260 {lab=pgate}
T {holds MTOP off while off} -690 -370 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -720 -150 0 0 {name=MPD1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -740 -150 0 0 {name=l3 lab=on}
N -700 -180 -700 -260 {lab=pgate}
N -700 -120 -700 -60 {lab=cbot}
T {starts MTOP at turn-on} -780 -40 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -480 -150 0 1 {name=MPD2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -460 -150 0 1 {name=l4 lab=gate}
N -500 -180 -500 -260 {lab=pgate}
N -500 -120 -500 -60 {lab=cbot}
T {holds pgate at a, so MTOP sees only vdd} -420 -40 0 1 0.12 0.12 {}
N -700 -260 -500 -260 {lab=pgate}
C {lab_wire.sym} -580 -260 0 0 {name=l5 lab=pgate}
N -700 -60 -500 -60 {lab=cbot}
C {lab_wire.sym} -580 -60 0 0 {name=l6 lab=cbot}
N -700 -150 -500 -150 {lab=vss}
C {lab_wire.sym} -590 -150 0 0 {name=l7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -420 2 1 {name=MCHG l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -320 -420 0 0 {name=l8 lab=gate}
N -280 -450 -280 -480 {lab=vdd}
C {lab_pin.sym} -280 -480 0 1 {name=l9 lab=vdd}
N -280 -420 -280 -390 {lab=ctop}
N -280 -390 -280 -300 {lab=ctop}
T {recharges the boost capacitor
while off, well on ctop} -270 -375 0 0 0.12 0.12 {}
N -280 -300 320 -300 {lab=ctop}
C {lab_wire.sym} 160 -300 0 0 {name=l10 lab=ctop}
C {sg13g2_pr/cap_cmim.sym} 0 -100 0 0 {name=CB model=cap_cmim w=13u l=13u m=1 spiceprefix=X}
N 0 -130 0 -300 {lab=ctop}
N 0 -70 0 100 {lab=cbot}
T {255 fF, about seven times the gate load,
vgs 0.85 to 0.88 of vdd} 20 -50 0 0 0.12 0.12 {}
N -280 100 320 100 {lab=cbot}
C {lab_wire.sym} 160 100 0 0 {name=l11 lab=cbot}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 220 0 0 {name=MBOT l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -320 220 0 0 {name=l12 lab=onb}
N -280 190 -280 100 {lab=cbot}
N -280 220 -280 250 {lab=vss}
N -280 250 -280 290 {lab=vss}
C {lab_pin.sym} -280 290 0 0 {name=l13 lab=vss}
T {clears the bottom plate while off} -340 305 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 220 0 0 {name=MIN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 220 0 0 {name=l14 lab=gate}
N 320 190 320 100 {lab=cbot}
N 320 250 320 290 {lab=a}
C {lab_pin.sym} 320 290 0 0 {name=l15 lab=a}
N 320 220 390 220 {lab=vss}
C {lab_pin.sym} 390 220 0 1 {name=l16 lab=vss}
T {ties the boost bottom plate to a while on} 260 305 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=MTOP l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -200 0 0 {name=l17 lab=pgate}
N 320 -230 320 -300 {lab=ctop}
N 320 -200 320 -230 {lab=ctop}
N 320 -170 320 -100 {lab=gate}
T {passes ctop to the gate, 0.3 ns turn-on at ss_cold} 330 -150 0 0 0.12 0.12 {}
N 320 -100 780 -100 {lab=gate}
C {lab_wire.sym} 480 -100 0 0 {name=l18 lab=gate}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -100 0 0 {name=MS l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 820 -130 820 -160 {lab=b}
C {lab_pin.sym} 820 -160 0 1 {name=l19 lab=b}
N 820 -70 820 -40 {lab=a}
C {lab_pin.sym} 820 -40 0 1 {name=l20 lab=a}
N 820 -100 890 -100 {lab=vss}
C {lab_pin.sym} 890 -100 0 1 {name=l21 lab=vss}
T {main switch, 230 ohm or less
up to a = 0.85 V at ss} 780 -20 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 0 0 0 {name=MOFF2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 0 0 0 {name=l22 lab=vdd}
N 600 -30 600 -100 {lab=gate}
N 600 0 670 0 {lab=vss}
C {lab_pin.sym} 670 0 0 1 {name=l23 lab=vss}
N 600 30 600 70 {lab=mid}
C {lab_pin.sym} 600 50 0 0 {name=l24 lab=mid}
T {cascode, keeps MOFF1 within vdd
while the gate is boosted} 610 38 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 100 0 0 {name=MOFF1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 100 0 0 {name=l25 lab=onb}
N 600 100 600 130 {lab=vss}
N 600 130 600 160 {lab=vss}
C {lab_pin.sym} 600 160 0 0 {name=l26 lab=vss}
T {pulls the gate to vss while off and at power-down} 610 140 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 50 0 0 {name=MMID l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 50 0 0 {name=l40 lab=onb}
C {lab_pin.sym} 820 20 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 820 50 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 820 80 0 1 {name=l43 lab=mid}
T {holds mid at vdd while on, so MOFF2 sees only a across drain and source,
where a cascode node at vdd - vth left 1.62 V at ss_cold and 1.32 V (boost testbench)} 840 90 0 0 0.12 0.12 {}
C {capa.sym} -700 470 0 0 {name=CW1 value=3f m=1}
C {lab_pin.sym} -700 440 0 0 {name=l27 lab=gate}
C {lab_pin.sym} -700 500 0 0 {name=l28 lab=vss}
T {gate route to MS, MIN, MCHG, MPD2} -630 450 0 0 0.12 0.12 {}
C {capa.sym} -300 470 0 0 {name=CW2 value=2f m=1}
C {lab_pin.sym} -300 440 0 0 {name=l29 lab=ctop}
C {lab_pin.sym} -300 500 0 0 {name=l30 lab=vss}
T {boost top plate route} -230 450 0 0 0.12 0.12 {}
C {capa.sym} 100 470 0 0 {name=CW3 value=2f m=1}
C {lab_pin.sym} 100 440 0 0 {name=l31 lab=cbot}
C {lab_pin.sym} 100 500 0 0 {name=l32 lab=vss}
T {boost bottom plate route} 170 450 0 0 0.12 0.12 {}
C {capa.sym} 500 470 0 0 {name=CW4 value=1f m=1}
C {lab_pin.sym} 500 440 0 0 {name=l33 lab=pgate}
C {lab_pin.sym} 500 500 0 0 {name=l34 lab=vss}
T {MTOP gate route} 570 450 0 0 0.12 0.12 {}
C {capa.sym} 900 470 0 0 {name=CW5 value=0.5f m=1}
C {lab_pin.sym} 900 440 0 0 {name=l35 lab=mid}
C {lab_pin.sym} 900 500 0 0 {name=l36 lab=vss}
T {cascode node} 970 450 0 0 0.12 0.12 {}
