v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ophab_ota: typed by tools/schgen.py from cells/src/ophab_ota.cir, edit that file} 0 -160 0 0 0.4 0.4 {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=inp}
C {iopin.sym} -400 40 0 0 {name=p1 lab=inn}
C {iopin.sym} -400 80 0 0 {name=p2 lab=outp}
C {iopin.sym} -400 120 0 0 {name=p3 lab=outn}
C {iopin.sym} -400 160 0 0 {name=p4 lab=o1p}
C {iopin.sym} -400 200 0 0 {name=p5 lab=o1n}
C {iopin.sym} -400 240 0 0 {name=p6 lab=ctl1}
C {iopin.sym} -400 280 0 0 {name=p7 lab=ctl2}
C {iopin.sym} -400 320 0 0 {name=p8 lab=vbpt}
C {iopin.sym} -400 360 0 0 {name=p9 lab=vbn}
C {iopin.sym} -400 400 0 0 {name=p10 lab=vbnc}
C {iopin.sym} -400 440 0 0 {name=p11 lab=vbpl}
C {iopin.sym} -400 480 0 0 {name=p12 lab=pdab}
C {iopin.sym} -400 520 0 0 {name=p13 lab=vdd}
C {iopin.sym} -400 560 0 0 {name=p14 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 model=sg13_lv_pmos w=48u l=0.2u ng=8 spiceprefix=X m=1}
C {lab_pin.sym} 20 30 0 0 {name=l_M1_D lab=fn}
C {lab_pin.sym} -20 0 0 0 {name=l_M1_G lab=inp}
C {lab_pin.sym} 20 -30 0 0 {name=l_M1_S lab=tail}
C {lab_pin.sym} 20 0 0 0 {name=l_M1_B lab=vdd}
T {30 uA at 0.6 uA/um keeps the pair near weak inversion, gm 0.66 mS fast at tt with its gates at vcmi (0.22 V, bias_op testbench)} 120 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=M2 model=sg13_lv_pmos w=48u l=0.2u ng=8 spiceprefix=X m=1}
C {lab_pin.sym} 720 30 0 0 {name=l_M2_D lab=fp}
C {lab_pin.sym} 680 0 0 0 {name=l_M2_G lab=inn}
C {lab_pin.sym} 720 -30 0 0 {name=l_M2_S lab=tail}
C {lab_pin.sym} 720 0 0 0 {name=l_M2_B lab=vdd}
T {matched to M1, body on vdd so that body effect lifts the tail above the folding node at ff_hot} 820 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MD1 model=sg13_lv_pmos w=6u l=0.2u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 1420 30 0 0 {name=l_MD1_D lab=tail}
C {lab_pin.sym} 1380 0 0 0 {name=l_MD1_G lab=vdd}
C {lab_pin.sym} 1420 -30 0 0 {name=l_MD1_S lab=vdd}
C {lab_pin.sym} 1420 0 0 0 {name=l_MD1_B lab=vdd}
T {end finger of the drawn pair array, held off so that the outer M1 and M2 fingers see a gate beside them} 1520 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MD2 model=sg13_lv_pmos w=6u l=0.2u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 2120 30 0 0 {name=l_MD2_D lab=tail}
C {lab_pin.sym} 2080 0 0 0 {name=l_MD2_G lab=vdd}
C {lab_pin.sym} 2120 -30 0 0 {name=l_MD2_S lab=vdd}
C {lab_pin.sym} 2120 0 0 0 {name=l_MD2_B lab=vdd}
T {the other end finger} 2220 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MT1 model=sg13_lv_pmos w=16u l=0.5u ng=8 spiceprefix=X m=1}
C {lab_pin.sym} 20 290 0 0 {name=l_MT1_D lab=tail}
C {lab_pin.sym} -20 260 0 0 {name=l_MT1_G lab=vbpt}
C {lab_pin.sym} 20 230 0 0 {name=l_MT1_S lab=vdd}
C {lab_pin.sym} 20 260 0 0 {name=l_MT1_B lab=vdd}
T {fixed 40 uA, 8 fingers of the bias diode, reads 0.99 and 1.06 of it (fast and low power) at tt, 0.89 and 0.93 at ss_cold (bias_op testbench)} 120 220 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 260 0 0 {name=MT2 model=sg13_lv_pmos w=8u l=0.5u ng=2 spiceprefix=X m=1}
C {lab_pin.sym} 720 290 0 0 {name=l_MT2_D lab=tail}
C {lab_pin.sym} 680 260 0 0 {name=l_MT2_G lab=ctl1}
C {lab_pin.sym} 720 230 0 0 {name=l_MT2_S lab=vdd}
C {lab_pin.sym} 720 260 0 0 {name=l_MT2_B lab=vdd}
T {20 uA steered by CMFB1, a third of the tail keeps the CM loop below the folding pole} 820 220 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 260 0 0 {name=M3 model=sg13_lv_nmos w=24u l=0.5u ng=12 spiceprefix=X m=1}
C {lab_pin.sym} 1420 230 0 0 {name=l_M3_D lab=fn}
C {lab_pin.sym} 1380 260 0 0 {name=l_M3_G lab=vbn}
C {lab_pin.sym} 1420 290 0 0 {name=l_M3_S lab=vss}
C {lab_pin.sym} 1420 260 0 0 {name=l_M3_B lab=vss}
T {60 uA, 12 fingers of the 2 um bias diode, reads 1.01 and 1.06 of it (fast and low power) at tt, 0.96 and 0.99 at ss_cold; the folding node sits 65 and 145 mV above its Vdsat at tt, 43 and 113 mV at ss_cold, the least of the four corners (bias_op testbench)} 1520 220 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 260 0 0 {name=M4 model=sg13_lv_nmos w=24u l=0.5u ng=12 spiceprefix=X m=1}
C {lab_pin.sym} 2120 230 0 0 {name=l_M4_D lab=fp}
C {lab_pin.sym} 2080 260 0 0 {name=l_M4_G lab=vbn}
C {lab_pin.sym} 2120 290 0 0 {name=l_M4_S lab=vss}
C {lab_pin.sym} 2120 260 0 0 {name=l_M4_B lab=vss}
T {matched to M3} 2220 220 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=M5 model=sg13_lv_nmos w=10u l=0.13u ng=2 spiceprefix=X m=1}
C {lab_pin.sym} 20 490 0 0 {name=l_M5_D lab=o1n}
C {lab_pin.sym} -20 520 0 0 {name=l_M5_G lab=vbnc}
C {lab_pin.sym} 20 550 0 0 {name=l_M5_S lab=fn}
C {lab_pin.sym} 20 520 0 0 {name=l_M5_B lab=vss}
T {30 uA, short for a folding-node pole above 1 GHz, reads 0.98 and 1.03 of it at tt} 120 480 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 520 0 0 {name=M6 model=sg13_lv_nmos w=10u l=0.13u ng=2 spiceprefix=X m=1}
C {lab_pin.sym} 720 490 0 0 {name=l_M6_D lab=o1p}
C {lab_pin.sym} 680 520 0 0 {name=l_M6_G lab=vbnc}
C {lab_pin.sym} 720 550 0 0 {name=l_M6_S lab=fp}
C {lab_pin.sym} 720 520 0 0 {name=l_M6_B lab=vss}
T {matched to M5} 820 480 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 520 0 0 {name=M7 model=sg13_lv_pmos w=24u l=2u ng=12 spiceprefix=X m=1}
C {lab_pin.sym} 1420 550 0 0 {name=l_M7_D lab=o1n}
C {lab_pin.sym} 1380 520 0 0 {name=l_M7_G lab=vbpl}
C {lab_pin.sym} 1420 490 0 0 {name=l_M7_S lab=vdd}
C {lab_pin.sym} 1420 520 0 0 {name=l_M7_B lab=vdd}
T {30 uA, long for about 600 kohm at o1 since the loads are not cascoded, 2 um fingers of the bias diode, reads 0.98 and 1.03 of it at tt, 0.93 and 0.96 at ss_cold} 1520 480 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 520 0 0 {name=M8 model=sg13_lv_pmos w=24u l=2u ng=12 spiceprefix=X m=1}
C {lab_pin.sym} 2120 550 0 0 {name=l_M8_D lab=o1p}
C {lab_pin.sym} 2080 520 0 0 {name=l_M8_G lab=vbpl}
C {lab_pin.sym} 2120 490 0 0 {name=l_M8_S lab=vdd}
C {lab_pin.sym} 2120 520 0 0 {name=l_M8_B lab=vdd}
T {matched to M7} 2220 480 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=M9 model=sg13_lv_pmos w=60u l=0.3u ng=30 spiceprefix=X m=1}
C {lab_pin.sym} 20 810 0 0 {name=l_M9_D lab=outp}
C {lab_pin.sym} -20 780 0 0 {name=l_M9_G lab=o1n}
C {lab_pin.sym} 20 750 0 0 {name=l_M9_S lab=vdd}
C {lab_pin.sym} 20 780 0 0 {name=l_M9_B lab=vdd}
T {150 uA when o1 sits at vref1, 30 fingers of the 2 um replica in the bias cell, reads 1.01 and 1.08 of it at tt, 0.93 and 0.97 at ss_cold (bias_op testbench)} 120 740 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 780 0 0 {name=M10 model=sg13_lv_pmos w=60u l=0.3u ng=30 spiceprefix=X m=1}
C {lab_pin.sym} 720 810 0 0 {name=l_M10_D lab=outn}
C {lab_pin.sym} 680 780 0 0 {name=l_M10_G lab=o1p}
C {lab_pin.sym} 720 750 0 0 {name=l_M10_S lab=vdd}
C {lab_pin.sym} 720 780 0 0 {name=l_M10_B lab=vdd}
T {matched to M9} 820 740 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 780 0 0 {name=M11 model=sg13_lv_pmos w=12u l=0.3u ng=6 spiceprefix=X m=1}
C {lab_pin.sym} 1420 810 0 0 {name=l_M11_D lab=m13}
C {lab_pin.sym} 1380 780 0 0 {name=l_M11_G lab=o1p}
C {lab_pin.sym} 1420 750 0 0 {name=l_M11_S lab=vdd}
C {lab_pin.sym} 1420 780 0 0 {name=l_M11_B lab=vdd}
T {30 uA, a fifth of M9, feeds the active mirror from the opposite o1, reads 1.04 and 1.14 of it at tt} 1520 740 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 780 0 0 {name=M12 model=sg13_lv_pmos w=12u l=0.3u ng=6 spiceprefix=X m=1}
C {lab_pin.sym} 2120 810 0 0 {name=l_M12_D lab=m14}
C {lab_pin.sym} 2080 780 0 0 {name=l_M12_G lab=o1n}
C {lab_pin.sym} 2120 750 0 0 {name=l_M12_S lab=vdd}
C {lab_pin.sym} 2120 780 0 0 {name=l_M12_B lab=vdd}
T {matched to M11} 2220 740 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=M13 model=sg13_lv_nmos w=8u l=0.4u ng=4 spiceprefix=X m=1}
C {lab_pin.sym} 20 1010 0 0 {name=l_M13_D lab=m13}
C {lab_pin.sym} -20 1040 0 0 {name=l_M13_G lab=m13}
C {lab_pin.sym} 20 1070 0 0 {name=l_M13_S lab=vss}
C {lab_pin.sym} 20 1040 0 0 {name=l_M13_B lab=vss}
T {mirror diode, long so its Vds step to the output costs little current ratio} 120 1000 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1040 0 0 {name=M14 model=sg13_lv_nmos w=8u l=0.4u ng=4 spiceprefix=X m=1}
C {lab_pin.sym} 720 1010 0 0 {name=l_M14_D lab=m14}
C {lab_pin.sym} 680 1040 0 0 {name=l_M14_G lab=m14}
C {lab_pin.sym} 720 1070 0 0 {name=l_M14_S lab=vss}
C {lab_pin.sym} 720 1040 0 0 {name=l_M14_B lab=vss}
T {matched to M13} 820 1000 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1040 0 0 {name=M15 model=sg13_lv_nmos w=20u l=0.4u ng=10 spiceprefix=X m=1}
C {lab_pin.sym} 1420 1010 0 0 {name=l_M15_D lab=outp}
C {lab_pin.sym} 1380 1040 0 0 {name=l_M15_G lab=m13}
C {lab_pin.sym} 1420 1070 0 0 {name=l_M15_S lab=vss}
C {lab_pin.sym} 1420 1040 0 0 {name=l_M15_B lab=vss}
T {gain-scaled by 2.5, the output sits 0.2 V above the diode and draws about 15% more, so I9 - I15 is the standing current of Mc1 and the output common mode lands on vcmo} 1520 1000 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1040 0 0 {name=M16 model=sg13_lv_nmos w=20u l=0.4u ng=10 spiceprefix=X m=1}
C {lab_pin.sym} 2120 1010 0 0 {name=l_M16_D lab=outn}
C {lab_pin.sym} 2080 1040 0 0 {name=l_M16_G lab=m14}
C {lab_pin.sym} 2120 1070 0 0 {name=l_M16_S lab=vss}
C {lab_pin.sym} 2120 1040 0 0 {name=l_M16_B lab=vss}
T {matched to M15} 2220 1000 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=Mc1 model=sg13_lv_nmos w=20u l=0.4u ng=5 spiceprefix=X m=1}
C {lab_pin.sym} 20 1270 0 0 {name=l_Mc1_D lab=outp}
C {lab_pin.sym} -20 1300 0 0 {name=l_Mc1_G lab=ctl2}
C {lab_pin.sym} 20 1330 0 0 {name=l_Mc1_S lab=vss}
C {lab_pin.sym} 20 1300 0 0 {name=l_Mc1_B lab=vss}
T {61 uA fast and 12.5 uA low power at tt (bias_op testbench), 5.0 and 4.7 sigma of its mismatch spread in low-power mode at tt and ss_cold (branch-current spread record), the standing current of design review R9} 120 1260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1300 0 0 {name=Mc2 model=sg13_lv_nmos w=20u l=0.4u ng=5 spiceprefix=X m=1}
C {lab_pin.sym} 720 1270 0 0 {name=l_Mc2_D lab=outn}
C {lab_pin.sym} 680 1300 0 0 {name=l_Mc2_G lab=ctl2}
C {lab_pin.sym} 720 1330 0 0 {name=l_Mc2_S lab=vss}
C {lab_pin.sym} 720 1300 0 0 {name=l_Mc2_B lab=vss}
T {matched to Mc1} 820 1260 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1400 1300 0 0 {name=Cc1 model=cap_cmim w=18u l=18u spiceprefix=X m=1}
C {lab_pin.sym} 1400 1270 0 0 {name=l_Cc1_c0 lab=fn}
C {lab_pin.sym} 1400 1330 0 0 {name=l_Cc1_c1 lab=outp}
T {0.49 pF to the folding node of the half whose o1 drives M9, crossover near 60 MHz at beta 0.31} 1520 1260 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2100 1300 0 0 {name=Cc2 model=cap_cmim w=18u l=18u spiceprefix=X m=1}
C {lab_pin.sym} 2100 1270 0 0 {name=l_Cc2_c0 lab=fp}
C {lab_pin.sym} 2100 1330 0 0 {name=l_Cc2_c1 lab=outn}
T {matched to Cc1} 2220 1260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1560 0 0 {name=MPD1 model=sg13_lv_pmos w=1u l=0.13u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 20 1590 0 0 {name=l_MPD1_D lab=o1n}
C {lab_pin.sym} -20 1560 0 0 {name=l_MPD1_G lab=pdab}
C {lab_pin.sym} 20 1530 0 0 {name=l_MPD1_S lab=vdd}
C {lab_pin.sym} 20 1560 0 0 {name=l_MPD1_B lab=vdd}
T {pulls o1 to vdd asleep so the class AB devices carry no current} 120 1520 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1560 0 0 {name=MPD2 model=sg13_lv_pmos w=1u l=0.13u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 720 1590 0 0 {name=l_MPD2_D lab=o1p}
C {lab_pin.sym} 680 1560 0 0 {name=l_MPD2_G lab=pdab}
C {lab_pin.sym} 720 1530 0 0 {name=l_MPD2_S lab=vdd}
C {lab_pin.sym} 720 1560 0 0 {name=l_MPD2_B lab=vdd}
T {matched to MPD1} 820 1520 0 0 0.25 0.25 {}
