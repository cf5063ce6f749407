v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ophab_cmfb2: typed by tools/schgen.py from cells/src/ophab_cmfb2.cir, edit that file} 0 -160 0 0 0.4 0.4 {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=outp}
C {iopin.sym} -400 40 0 0 {name=p1 lab=outn}
C {iopin.sym} -400 80 0 0 {name=p2 lab=ctl2}
C {iopin.sym} -400 120 0 0 {name=p3 lab=vcmo}
C {iopin.sym} -400 160 0 0 {name=p4 lab=vb2}
C {iopin.sym} -400 200 0 0 {name=p5 lab=cmr}
C {iopin.sym} -400 240 0 0 {name=p6 lab=cmrb}
C {iopin.sym} -400 280 0 0 {name=p7 lab=cmx}
C {iopin.sym} -400 320 0 0 {name=p8 lab=cmxb}
C {iopin.sym} -400 360 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 400 0 0 {name=p10 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CS2P model=cap_cmim w=8.1u l=8.1u spiceprefix=X m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l_CS2P_c0 lab=outp}
C {lab_pin.sym} 0 30 0 0 {name=l_CS2P_c1 lab=ctl2}
T {100 fF, part of the 1.7 pF effective load per side} 120 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 700 0 0 0 {name=CS2N model=cap_cmim w=8.1u l=8.1u spiceprefix=X m=1}
C {lab_pin.sym} 700 -30 0 0 {name=l_CS2N_c0 lab=outn}
C {lab_pin.sym} 700 30 0 0 {name=l_CS2N_c1 lab=ctl2}
T {matched to CS2P} 820 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1400 0 0 0 {name=CR2P model=cap_cmim w=8.1u l=8.1u spiceprefix=X m=1}
C {lab_pin.sym} 1400 -30 0 0 {name=l_CR2P_c0 lab=ap}
C {lab_pin.sym} 1400 30 0 0 {name=l_CR2P_c1 lab=bp}
T {100 fF, half of the error is taken each phase and the switch charge is diluted} 1520 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2100 0 0 0 {name=CR2N model=cap_cmim w=8.1u l=8.1u spiceprefix=X m=1}
C {lab_pin.sym} 2100 -30 0 0 {name=l_CR2N_c0 lab=an}
C {lab_pin.sym} 2100 30 0 0 {name=l_CR2N_c1 lab=bn}
T {matched to CR2P} 2220 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MR1N model=sg13_lv_nmos w=0.5u l=0.13u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 20 230 0 0 {name=l_MR1N_D lab=ap}
C {lab_pin.sym} -20 260 0 0 {name=l_MR1N_G lab=cmr}
C {lab_pin.sym} 20 290 0 0 {name=l_MR1N_S lab=vcmo}
C {lab_pin.sym} 20 260 0 0 {name=l_MR1N_B lab=vss}
T {refresh switch to vcmo} 120 220 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 260 0 0 {name=MR1P model=sg13_lv_pmos w=1u l=0.13u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 720 290 0 0 {name=l_MR1P_D lab=ap}
C {lab_pin.sym} 680 260 0 0 {name=l_MR1P_G lab=cmrb}
C {lab_pin.sym} 720 230 0 0 {name=l_MR1P_S lab=vcmo}
C {lab_pin.sym} 720 260 0 0 {name=l_MR1P_B lab=vdd}
T {PMOS half; the gate is too slow for a fast p1 at ss_cold (make ron)} 820 220 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 260 0 0 {name=MR2N model=sg13_lv_nmos w=0.5u l=0.13u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 1420 230 0 0 {name=l_MR2N_D lab=bp}
C {lab_pin.sym} 1380 260 0 0 {name=l_MR2N_G lab=cmr}
C {lab_pin.sym} 1420 290 0 0 {name=l_MR2N_S lab=vb2}
C {lab_pin.sym} 1420 260 0 0 {name=l_MR2N_B lab=vss}
T {same size on every switch so the injected charge is common mode} 1520 220 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 260 0 0 {name=MR2P model=sg13_lv_pmos w=1u l=0.13u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 2120 290 0 0 {name=l_MR2P_D lab=bp}
C {lab_pin.sym} 2080 260 0 0 {name=l_MR2P_G lab=cmrb}
C {lab_pin.sym} 2120 230 0 0 {name=l_MR2P_S lab=vb2}
C {lab_pin.sym} 2120 260 0 0 {name=l_MR2P_B lab=vdd}
T {PMOS half} 2220 220 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MR3N model=sg13_lv_nmos w=0.5u l=0.13u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 20 490 0 0 {name=l_MR3N_D lab=an}
C {lab_pin.sym} -20 520 0 0 {name=l_MR3N_G lab=cmr}
C {lab_pin.sym} 20 550 0 0 {name=l_MR3N_S lab=vcmo}
C {lab_pin.sym} 20 520 0 0 {name=l_MR3N_B lab=vss}
T {matched} 120 480 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 520 0 0 {name=MR3P model=sg13_lv_pmos w=1u l=0.13u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 720 550 0 0 {name=l_MR3P_D lab=an}
C {lab_pin.sym} 680 520 0 0 {name=l_MR3P_G lab=cmrb}
C {lab_pin.sym} 720 490 0 0 {name=l_MR3P_S lab=vcmo}
C {lab_pin.sym} 720 520 0 0 {name=l_MR3P_B lab=vdd}
T {PMOS half} 820 480 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 520 0 0 {name=MR4N model=sg13_lv_nmos w=0.5u l=0.13u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 1420 490 0 0 {name=l_MR4N_D lab=bn}
C {lab_pin.sym} 1380 520 0 0 {name=l_MR4N_G lab=cmr}
C {lab_pin.sym} 1420 550 0 0 {name=l_MR4N_S lab=vb2}
C {lab_pin.sym} 1420 520 0 0 {name=l_MR4N_B lab=vss}
T {matched} 1520 480 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 520 0 0 {name=MR4P model=sg13_lv_pmos w=1u l=0.13u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 2120 550 0 0 {name=l_MR4P_D lab=bn}
C {lab_pin.sym} 2080 520 0 0 {name=l_MR4P_G lab=cmrb}
C {lab_pin.sym} 2120 490 0 0 {name=l_MR4P_S lab=vb2}
C {lab_pin.sym} 2120 520 0 0 {name=l_MR4P_B lab=vdd}
T {PMOS half} 2220 480 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=MR5N model=sg13_lv_nmos w=0.5u l=0.13u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 20 750 0 0 {name=l_MR5N_D lab=ap}
C {lab_pin.sym} -20 780 0 0 {name=l_MR5N_G lab=cmx}
C {lab_pin.sym} 20 810 0 0 {name=l_MR5N_S lab=outp}
C {lab_pin.sym} 20 780 0 0 {name=l_MR5N_B lab=vss}
T {closed while asleep, so the refresh charge sits across the sense capacitor} 120 740 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 780 0 0 {name=MR5P model=sg13_lv_pmos w=1u l=0.13u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 720 810 0 0 {name=l_MR5P_D lab=ap}
C {lab_pin.sym} 680 780 0 0 {name=l_MR5P_G lab=cmxb}
C {lab_pin.sym} 720 750 0 0 {name=l_MR5P_S lab=outp}
C {lab_pin.sym} 720 780 0 0 {name=l_MR5P_B lab=vdd}
T {PMOS half} 820 740 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 780 0 0 {name=MR6N model=sg13_lv_nmos w=0.5u l=0.13u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 1420 750 0 0 {name=l_MR6N_D lab=bp}
C {lab_pin.sym} 1380 780 0 0 {name=l_MR6N_G lab=cmx}
C {lab_pin.sym} 1420 810 0 0 {name=l_MR6N_S lab=ctl2}
C {lab_pin.sym} 1420 780 0 0 {name=l_MR6N_B lab=vss}
T {matched} 1520 740 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 780 0 0 {name=MR6P model=sg13_lv_pmos w=1u l=0.13u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 2120 810 0 0 {name=l_MR6P_D lab=bp}
C {lab_pin.sym} 2080 780 0 0 {name=l_MR6P_G lab=cmxb}
C {lab_pin.sym} 2120 750 0 0 {name=l_MR6P_S lab=ctl2}
C {lab_pin.sym} 2120 780 0 0 {name=l_MR6P_B lab=vdd}
T {PMOS half} 2220 740 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=MR7N model=sg13_lv_nmos w=0.5u l=0.13u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 20 1010 0 0 {name=l_MR7N_D lab=an}
C {lab_pin.sym} -20 1040 0 0 {name=l_MR7N_G lab=cmx}
C {lab_pin.sym} 20 1070 0 0 {name=l_MR7N_S lab=outn}
C {lab_pin.sym} 20 1040 0 0 {name=l_MR7N_B lab=vss}
T {matched} 120 1000 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1040 0 0 {name=MR7P model=sg13_lv_pmos w=1u l=0.13u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 720 1070 0 0 {name=l_MR7P_D lab=an}
C {lab_pin.sym} 680 1040 0 0 {name=l_MR7P_G lab=cmxb}
C {lab_pin.sym} 720 1010 0 0 {name=l_MR7P_S lab=outn}
C {lab_pin.sym} 720 1040 0 0 {name=l_MR7P_B lab=vdd}
T {PMOS half} 820 1000 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1040 0 0 {name=MR8N model=sg13_lv_nmos w=0.5u l=0.13u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 1420 1010 0 0 {name=l_MR8N_D lab=bn}
C {lab_pin.sym} 1380 1040 0 0 {name=l_MR8N_G lab=cmx}
C {lab_pin.sym} 1420 1070 0 0 {name=l_MR8N_S lab=ctl2}
C {lab_pin.sym} 1420 1040 0 0 {name=l_MR8N_B lab=vss}
T {matched} 1520 1000 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1040 0 0 {name=MR8P model=sg13_lv_pmos w=1u l=0.13u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 2120 1070 0 0 {name=l_MR8P_D lab=bn}
C {lab_pin.sym} 2080 1040 0 0 {name=l_MR8P_G lab=cmxb}
C {lab_pin.sym} 2120 1010 0 0 {name=l_MR8P_S lab=ctl2}
C {lab_pin.sym} 2120 1040 0 0 {name=l_MR8P_B lab=vdd}
T {PMOS half} 2220 1000 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=MD1N model=sg13_lv_nmos w=0.5u l=0.13u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 20 1270 0 0 {name=l_MD1N_D lab=ctl2}
C {lab_pin.sym} -20 1300 0 0 {name=l_MD1N_G lab=cmxb}
C {lab_pin.sym} 20 1330 0 0 {name=l_MD1N_S lab=ctl2}
C {lab_pin.sym} 20 1300 0 0 {name=l_MD1N_B lab=vss}
T {dummy of half the two control-side NMOS, takes back their channel charge as cmx opens} 120 1260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1300 0 0 {name=MD1P model=sg13_lv_pmos w=1u l=0.13u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 720 1330 0 0 {name=l_MD1P_D lab=ctl2}
C {lab_pin.sym} 680 1300 0 0 {name=l_MD1P_G lab=cmx}
C {lab_pin.sym} 720 1270 0 0 {name=l_MD1P_S lab=ctl2}
C {lab_pin.sym} 720 1300 0 0 {name=l_MD1P_B lab=vdd}
T {dummy of half the two control-side PMOS} 820 1260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1300 0 0 {name=MD2N model=sg13_lv_nmos w=0.25u l=0.13u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 1420 1270 0 0 {name=l_MD2N_D lab=bp}
C {lab_pin.sym} 1380 1300 0 0 {name=l_MD2N_G lab=cmrb}
C {lab_pin.sym} 1420 1330 0 0 {name=l_MD2N_S lab=bp}
C {lab_pin.sym} 1420 1300 0 0 {name=l_MD2N_B lab=vss}
T {half-size dummy on the reference-side plate, whose charge would reach the control node in p2} 1520 1260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1300 0 0 {name=MD2P model=sg13_lv_pmos w=0.5u l=0.13u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 2120 1330 0 0 {name=l_MD2P_D lab=bp}
C {lab_pin.sym} 2080 1300 0 0 {name=l_MD2P_G lab=cmr}
C {lab_pin.sym} 2120 1270 0 0 {name=l_MD2P_S lab=bp}
C {lab_pin.sym} 2120 1300 0 0 {name=l_MD2P_B lab=vdd}
T {half-size dummy} 2220 1260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1560 0 0 {name=MD3N model=sg13_lv_nmos w=0.25u l=0.13u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 20 1530 0 0 {name=l_MD3N_D lab=bn}
C {lab_pin.sym} -20 1560 0 0 {name=l_MD3N_G lab=cmrb}
C {lab_pin.sym} 20 1590 0 0 {name=l_MD3N_S lab=bn}
C {lab_pin.sym} 20 1560 0 0 {name=l_MD3N_B lab=vss}
T {matched to MD2N} 120 1520 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1560 0 0 {name=MD3P model=sg13_lv_pmos w=0.5u l=0.13u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 720 1590 0 0 {name=l_MD3P_D lab=bn}
C {lab_pin.sym} 680 1560 0 0 {name=l_MD3P_G lab=cmr}
C {lab_pin.sym} 720 1530 0 0 {name=l_MD3P_S lab=bn}
C {lab_pin.sym} 720 1560 0 0 {name=l_MD3P_B lab=vdd}
T {matched to MD2P} 820 1520 0 0 0.25 0.25 {}
