v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Second-stage switched-capacitor CMFB} -2700 -1180 0 0 0.5 0.5 {}
T {Refresh capacitors} -1080 -1040 0 0 0.25 0.25 {}
T {Sense capacitors} -460 -1040 0 0 0.25 0.25 {}
T {Refresh switches, from the references in p1} -2380 -640 0 0 0.25 0.25 {}
T {Share switches, to the sense capacitors in p2 and asleep} -2380 -240 0 0 0.25 0.25 {}
T {Charge-cancelling dummies} -2380 160 0 0 0.25 0.25 {}
C {iopin.sym} -2700 -1000 0 0 {name=p0 lab=outp}
C {iopin.sym} -2700 -960 0 0 {name=p1 lab=outn}
C {iopin.sym} 2700 -1000 0 1 {name=p2 lab=ctl2}
C {iopin.sym} -2700 -920 0 0 {name=p3 lab=vcmo}
C {iopin.sym} -2700 -880 0 0 {name=p4 lab=vb2}
C {iopin.sym} -2700 -840 0 0 {name=p5 lab=cmr}
C {iopin.sym} -2700 -800 0 0 {name=p6 lab=cmrb}
C {iopin.sym} -2700 -760 0 0 {name=p7 lab=cmx}
C {iopin.sym} -2700 -720 0 0 {name=p8 lab=cmxb}
C {iopin.sym} -2700 -680 0 0 {name=p9 lab=vdd}
C {iopin.sym} -2700 -640 0 0 {name=p10 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -1000 -900 0 0 {name=CR2P model=cap_cmim w=8.1u l=8.1u m=1 spiceprefix=X}
C {lab_pin.sym} -1000 -930 0 0 {name=l1 lab=ap}
C {lab_pin.sym} -1000 -870 0 0 {name=l2 lab=bp}
T {100 fF, half of the error is taken each phase
and the switch charge is diluted} -1040 -975 0 1 0.12 0.12 {}
C {sg13g2_pr/cap_cmim.sym} 1000 -900 0 1 {name=CR2N model=cap_cmim w=8.1u l=8.1u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -930 0 1 {name=l3 lab=an}
C {lab_pin.sym} 1000 -870 0 1 {name=l4 lab=bn}
T {matched to CR2P} 1040 -975 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cmim.sym} -400 -900 0 0 {name=CS2P model=cap_cmim w=8.1u l=8.1u m=1 spiceprefix=X}
C {lab_pin.sym} -400 -930 0 0 {name=l5 lab=outp}
T {100 fF, part of the 1.7 pF effective
load per side} -440 -975 0 1 0.12 0.12 {}
C {sg13g2_pr/cap_cmim.sym} 400 -900 0 1 {name=CS2N model=cap_cmim w=8.1u l=8.1u m=1 spiceprefix=X}
C {lab_pin.sym} 400 -930 0 1 {name=l6 lab=outn}
T {matched to CS2P} 440 -975 0 0 0.12 0.12 {}
N -400 -870 -400 -840 {lab=ctl2}
N -400 -840 400 -840 {lab=ctl2}
N 400 -840 400 -870 {lab=ctl2}
C {lab_wire.sym} 20 -840 0 0 {name=l7 lab=ctl2}
C {sg13g2_pr/sg13_lv_nmos.sym} -2300 -500 0 0 {name=MR1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -2000 -500 2 0 {name=MR1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -2320 -500 0 0 {name=l8 lab=cmr}
C {lab_pin.sym} -1980 -500 0 1 {name=l9 lab=cmrb}
N -2280 -530 -2280 -560 {lab=ap}
N -2280 -560 -2020 -560 {lab=ap}
N -2020 -560 -2020 -530 {lab=ap}
N -2280 -470 -2280 -440 {lab=vcmo}
N -2280 -440 -2020 -440 {lab=vcmo}
N -2020 -440 -2020 -470 {lab=vcmo}
N -2280 -500 -2210 -500 {lab=vss}
C {lab_pin.sym} -2210 -500 0 1 {name=l10 lab=vss}
N -2020 -500 -2090 -500 {lab=vdd}
C {lab_pin.sym} -2090 -500 0 0 {name=l11 lab=vdd}
C {lab_wire.sym} -2200 -560 0 0 {name=l12 lab=ap}
C {lab_wire.sym} -2200 -440 0 0 {name=l13 lab=vcmo}
T {refresh switch to vcmo} -2360 -425 0 0 0.12 0.12 {}
T {PMOS half for the upper levels. The stage drives cmr and cmx from the
boosted cmrh and cmxh of ophab_clkgen, because plain NMOS gates were
too slow for a fast p1 at ss_cold (make ron)} -1960 -410 0 1 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1700 -500 0 0 {name=MR2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1720 -500 0 0 {name=l14 lab=cmr}
N -1680 -530 -1680 -560 {lab=bp}
N -1680 -560 -1580 -560 {lab=bp}
N -1680 -470 -1680 -440 {lab=vb2}
N -1680 -440 -1580 -440 {lab=vb2}
N -1680 -500 -1610 -500 {lab=vss}
C {lab_pin.sym} -1610 -500 0 1 {name=l16 lab=vss}
C {lab_wire.sym} -1600 -560 0 0 {name=l18 lab=bp}
C {lab_wire.sym} -1600 -440 0 0 {name=l19 lab=vb2}
T {same size on every switch so the injected charge is common mode.
NMOS only, because vb2 lies below every PMOS threshold, and asleep
vb2 sits at vdd, where a PMOS half would leak into the plates} -1760 -425 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -500 0 1 {name=MR3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -500 2 1 {name=MR3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -500 0 1 {name=l20 lab=cmr}
C {lab_pin.sym} 1980 -500 0 0 {name=l21 lab=cmrb}
N 2280 -530 2280 -560 {lab=an}
N 2280 -560 2020 -560 {lab=an}
N 2020 -560 2020 -530 {lab=an}
N 2280 -470 2280 -440 {lab=vcmo}
N 2280 -440 2020 -440 {lab=vcmo}
N 2020 -440 2020 -470 {lab=vcmo}
N 2280 -500 2210 -500 {lab=vss}
C {lab_pin.sym} 2210 -500 0 0 {name=l22 lab=vss}
N 2020 -500 2090 -500 {lab=vdd}
C {lab_pin.sym} 2090 -500 0 1 {name=l23 lab=vdd}
C {lab_wire.sym} 2200 -560 0 0 {name=l24 lab=an}
C {lab_wire.sym} 2200 -440 0 0 {name=l25 lab=vcmo}
T {matched} 2360 -425 0 1 0.12 0.12 {}
T {PMOS half} 1960 -410 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -500 0 1 {name=MR4N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -500 0 1 {name=l26 lab=cmr}
N 1680 -530 1680 -560 {lab=bn}
N 1680 -560 1580 -560 {lab=bn}
N 1680 -470 1680 -440 {lab=vb2}
N 1680 -440 1580 -440 {lab=vb2}
N 1680 -500 1610 -500 {lab=vss}
C {lab_pin.sym} 1610 -500 0 0 {name=l28 lab=vss}
C {lab_wire.sym} 1600 -560 0 0 {name=l30 lab=bn}
C {lab_wire.sym} 1600 -440 0 0 {name=l31 lab=vb2}
T {matched} 1760 -425 0 1 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -2300 -100 0 0 {name=MR5N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -2000 -100 2 0 {name=MR5P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -2320 -100 0 0 {name=l32 lab=cmx}
C {lab_pin.sym} -1980 -100 0 1 {name=l33 lab=cmxb}
N -2280 -130 -2280 -160 {lab=ap}
N -2280 -160 -2020 -160 {lab=ap}
N -2020 -160 -2020 -130 {lab=ap}
N -2280 -70 -2280 -40 {lab=outp}
N -2280 -40 -2020 -40 {lab=outp}
N -2020 -40 -2020 -70 {lab=outp}
N -2280 -100 -2210 -100 {lab=vss}
C {lab_pin.sym} -2210 -100 0 1 {name=l34 lab=vss}
N -2020 -100 -2090 -100 {lab=vdd}
C {lab_pin.sym} -2090 -100 0 0 {name=l35 lab=vdd}
C {lab_wire.sym} -2200 -160 0 0 {name=l36 lab=ap}
C {lab_wire.sym} -2200 -40 0 0 {name=l37 lab=outp}
T {closed while asleep, so the refresh charge sits across the sense capacitor} -2360 -25 0 0 0.12 0.12 {}
T {PMOS half} -1960 -10 0 1 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1700 -100 0 0 {name=MR6N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1400 -100 2 0 {name=MR6P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1720 -100 0 0 {name=l38 lab=cmx}
C {lab_pin.sym} -1380 -100 0 1 {name=l39 lab=cmxb}
N -1680 -130 -1680 -160 {lab=bp}
N -1680 -160 -1420 -160 {lab=bp}
N -1420 -160 -1420 -130 {lab=bp}
N -1680 -70 -1680 -40 {lab=ctl2}
N -1680 -40 -1420 -40 {lab=ctl2}
N -1420 -40 -1420 -70 {lab=ctl2}
N -1680 -100 -1610 -100 {lab=vss}
C {lab_pin.sym} -1610 -100 0 1 {name=l40 lab=vss}
N -1420 -100 -1490 -100 {lab=vdd}
C {lab_pin.sym} -1490 -100 0 0 {name=l41 lab=vdd}
C {lab_wire.sym} -1600 -160 0 0 {name=l42 lab=bp}
C {lab_wire.sym} -1600 -40 0 0 {name=l43 lab=ctl2}
T {matched} -1760 -25 0 0 0.12 0.12 {}
T {PMOS half} -1360 -10 0 1 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -100 0 1 {name=MR7N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -100 2 1 {name=MR7P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -100 0 1 {name=l44 lab=cmx}
C {lab_pin.sym} 1980 -100 0 0 {name=l45 lab=cmxb}
N 2280 -130 2280 -160 {lab=an}
N 2280 -160 2020 -160 {lab=an}
N 2020 -160 2020 -130 {lab=an}
N 2280 -70 2280 -40 {lab=outn}
N 2280 -40 2020 -40 {lab=outn}
N 2020 -40 2020 -70 {lab=outn}
N 2280 -100 2210 -100 {lab=vss}
C {lab_pin.sym} 2210 -100 0 0 {name=l46 lab=vss}
N 2020 -100 2090 -100 {lab=vdd}
C {lab_pin.sym} 2090 -100 0 1 {name=l47 lab=vdd}
C {lab_wire.sym} 2200 -160 0 0 {name=l48 lab=an}
C {lab_wire.sym} 2200 -40 0 0 {name=l49 lab=outn}
T {matched} 2360 -25 0 1 0.12 0.12 {}
T {PMOS half} 1960 -10 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -100 0 1 {name=MR8N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -100 2 1 {name=MR8P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -100 0 1 {name=l50 lab=cmx}
C {lab_pin.sym} 1380 -100 0 0 {name=l51 lab=cmxb}
N 1680 -130 1680 -160 {lab=bn}
N 1680 -160 1420 -160 {lab=bn}
N 1420 -160 1420 -130 {lab=bn}
N 1680 -70 1680 -40 {lab=ctl2}
N 1680 -40 1420 -40 {lab=ctl2}
N 1420 -40 1420 -70 {lab=ctl2}
N 1680 -100 1610 -100 {lab=vss}
C {lab_pin.sym} 1610 -100 0 0 {name=l52 lab=vss}
N 1420 -100 1490 -100 {lab=vdd}
C {lab_pin.sym} 1490 -100 0 1 {name=l53 lab=vdd}
C {lab_wire.sym} 1600 -160 0 0 {name=l54 lab=bn}
C {lab_wire.sym} 1600 -40 0 0 {name=l55 lab=ctl2}
T {matched} 1760 -25 0 1 0.12 0.12 {}
T {PMOS half} 1360 -10 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -2300 300 0 0 {name=MD2N l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -2000 300 2 0 {name=MD2P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -2320 300 0 0 {name=l56 lab=cmrb}
C {lab_pin.sym} -1980 300 0 1 {name=l57 lab=cmr}
N -2280 270 -2280 240 {lab=bp}
N -2280 240 -2020 240 {lab=bp}
N -2020 240 -2020 270 {lab=bp}
N -2280 330 -2280 360 {lab=bp}
N -2280 360 -2020 360 {lab=bp}
N -2020 360 -2020 330 {lab=bp}
N -2150 240 -2150 360 {lab=bp}
N -2280 300 -2210 300 {lab=vss}
C {lab_pin.sym} -2210 300 0 1 {name=l58 lab=vss}
N -2020 300 -2090 300 {lab=vdd}
C {lab_pin.sym} -2090 300 0 0 {name=l59 lab=vdd}
C {lab_wire.sym} -2200 240 0 0 {name=l60 lab=bp}
T {half-size dummy on the reference-side plate, whose charge would reach the control node in p2} -2360 375 0 0 0.12 0.12 {}
T {half-size dummy} -1960 390 0 1 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 300 0 1 {name=MD3N l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 300 2 1 {name=MD3P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 300 0 1 {name=l61 lab=cmrb}
C {lab_pin.sym} 1980 300 0 0 {name=l62 lab=cmr}
N 2280 270 2280 240 {lab=bn}
N 2280 240 2020 240 {lab=bn}
N 2020 240 2020 270 {lab=bn}
N 2280 330 2280 360 {lab=bn}
N 2280 360 2020 360 {lab=bn}
N 2020 360 2020 330 {lab=bn}
N 2150 240 2150 360 {lab=bn}
N 2280 300 2210 300 {lab=vss}
C {lab_pin.sym} 2210 300 0 0 {name=l63 lab=vss}
N 2020 300 2090 300 {lab=vdd}
C {lab_pin.sym} 2090 300 0 1 {name=l64 lab=vdd}
C {lab_wire.sym} 2240 240 0 0 {name=l65 lab=bn}
T {matched to MD2N} 2360 375 0 1 0.12 0.12 {}
T {matched to MD2P} 1960 390 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -150 300 0 0 {name=MD1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 300 2 0 {name=MD1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -170 300 0 0 {name=l66 lab=cmxb}
C {lab_pin.sym} 170 300 0 1 {name=l67 lab=cmx}
N -130 270 -130 240 {lab=ctl2}
N -130 240 130 240 {lab=ctl2}
N 130 240 130 270 {lab=ctl2}
N -130 330 -130 360 {lab=ctl2}
N -130 360 130 360 {lab=ctl2}
N 130 360 130 330 {lab=ctl2}
N 0 240 0 360 {lab=ctl2}
N -130 300 -60 300 {lab=vss}
C {lab_pin.sym} -60 300 0 1 {name=l68 lab=vss}
N 130 300 60 300 {lab=vdd}
C {lab_pin.sym} 60 300 0 0 {name=l69 lab=vdd}
C {lab_wire.sym} -40 240 0 0 {name=l70 lab=ctl2}
T {dummy of half the two control-side NMOS, takes back their channel charge as cmx opens} -210 375 0 0 0.12 0.12 {}
T {dummy of half the two control-side PMOS} 190 390 0 1 0.12 0.12 {}
