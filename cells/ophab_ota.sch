v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Folded-cascode OTA with class AB output} -3300 -1240 0 0 0.5 0.5 {}
T {Input pair and tail} -76 -1070 0 0 0.25 0.25 {}
T {Loads} -790 -1070 0 0 0.25 0.25 {}
T {Power-down clamps} -1390 -1070 0 0 0.25 0.25 {}
T {Class AB drivers and mirrors} -2590 -1070 0 0 0.25 0.25 {}
T {Cascodes} -735 -722 0 0 0.25 0.25 {}
T {Compensation} -1330 -532 0 0 0.25 0.25 {}
T {Folding sinks} -735 -442 0 0 0.25 0.25 {}
T {Second-stage CM devices} -1330 -410 0 0 0.25 0.25 {}
C {iopin.sym} -3300 -1000 0 0 {name=p0 lab=inp}
C {iopin.sym} -3300 -960 0 0 {name=p1 lab=inn}
C {iopin.sym} 3300 -1000 0 1 {name=p2 lab=outp}
C {iopin.sym} 3300 -960 0 1 {name=p3 lab=outn}
C {iopin.sym} 3300 -920 0 1 {name=p4 lab=o1p}
C {iopin.sym} 3300 -880 0 1 {name=p5 lab=o1n}
C {iopin.sym} -3300 -920 0 0 {name=p6 lab=ctl1}
C {iopin.sym} -3300 -880 0 0 {name=p7 lab=ctl2}
C {iopin.sym} -3300 -840 0 0 {name=p8 lab=vbpt}
C {iopin.sym} -3300 -800 0 0 {name=p9 lab=vbn}
C {iopin.sym} -3300 -760 0 0 {name=p10 lab=vbnc}
C {iopin.sym} -3300 -720 0 0 {name=p11 lab=vbpl}
C {iopin.sym} -3300 -680 0 0 {name=p12 lab=pdab}
C {iopin.sym} -3300 -640 0 0 {name=p13 lab=vdd}
C {iopin.sym} -3300 -600 0 0 {name=p14 lab=vss}
N -2650 -1000 2650 -1000 {lab=vdd}
C {lab_pin.sym} -2650 -1000 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 2650 -1000 0 1 {name=l2 lab=vdd}
N -2650 -240 2650 -240 {lab=vss}
C {lab_pin.sym} -2650 -240 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 2650 -240 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -150 -900 0 0 {name=MT1 l=1u w=32u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -170 -900 0 0 {name=l5 lab=vbpt}
N -130 -930 -130 -1000 {lab=vdd}
N -130 -900 -130 -930 {lab=vdd}
N -130 -870 -130 -840 {lab=tail}
T {fixed 40 uA, 8 units of the bias diode, reads 0.99 and 1.05 of it
(fast and low power) at tt, 0.91 and 0.95 at ss_cold (bias_op testbench);
1 um long, because at 0.5 um the tail's output conductance let the output
CM reach the tail through the summing nodes and turned the p2 CM1 loop
positive at DC at ss_cold (loop_fast)} -140 -860 0 1 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 -900 0 1 {name=MT2 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 -900 0 1 {name=l6 lab=ctl1}
N 130 -930 130 -1000 {lab=vdd}
N 130 -900 130 -930 {lab=vdd}
N 130 -870 130 -840 {lab=tail}
T {20 uA steered by CMFB1, a third of the tail keeps
the CM loop below the folding pole, 1 um as MT1} 140 -860 0 0 0.12 0.12 {}
N -130 -840 130 -840 {lab=tail}
N 0 -840 0 -700 {lab=tail}
N -200 -700 200 -700 {lab=tail}
C {lab_wire.sym} -110 -700 0 0 {name=l7 lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} -220 -620 0 0 {name=M1 l=0.2u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -240 -620 0 0 {name=l8 lab=inp}
N -200 -650 -200 -700 {lab=tail}
N -200 -620 -140 -620 {lab=vdd}
C {lab_pin.sym} -140 -620 0 1 {name=l9 lab=vdd}
N -200 -590 -200 -480 {lab=fn}
N -200 -480 -750 -480 {lab=fn}
C {lab_wire.sym} -460 -480 0 0 {name=l10 lab=fn}
T {30 uA at 0.6 uA/um keeps the pair near weak inversion, gm 0.66 mS fast
at tt with its gates at vcmi (0.22 V, bias_op testbench)} -210 -580 0 1 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -620 0 1 {name=M2 l=0.2u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 -620 0 1 {name=l11 lab=inn}
N 200 -650 200 -700 {lab=tail}
N 200 -620 140 -620 {lab=vdd}
C {lab_pin.sym} 140 -620 0 0 {name=l12 lab=vdd}
N 200 -590 200 -480 {lab=fp}
N 200 -480 750 -480 {lab=fp}
C {lab_wire.sym} 480 -480 0 0 {name=l13 lab=fp}
T {matched to M1, body on vdd so that body effect
lifts the tail above the folding node at ff_hot} 210 -580 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -770 -900 0 0 {name=M7 l=2u w=24u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -790 -900 0 0 {name=l14 lab=vbpl}
N -750 -930 -750 -1000 {lab=vdd}
N -750 -900 -750 -930 {lab=vdd}
N -750 -870 -750 -760 {lab=o1n}
N -750 -760 -750 -650 {lab=o1n}
N -750 -760 -690 -760 {lab=o1n}
C {lab_pin.sym} -690 -760 0 1 {name=l15 lab=o1n}
T {30 uA, long for about 600 kohm at o1 since the loads are not cascoded,
2 um fingers of the bias diode, reads 0.98 and 1.03 of it at tt, 0.93 and 0.96 at ss_cold} -760 -860 0 1 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 770 -900 0 1 {name=M8 l=2u w=24u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 790 -900 0 1 {name=l16 lab=vbpl}
N 750 -930 750 -1000 {lab=vdd}
N 750 -900 750 -930 {lab=vdd}
N 750 -870 750 -760 {lab=o1p}
N 750 -760 750 -650 {lab=o1p}
N 750 -760 690 -760 {lab=o1p}
C {lab_pin.sym} 690 -760 0 0 {name=l17 lab=o1p}
T {matched to M7} 760 -860 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -770 -620 0 0 {name=M5 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -790 -620 0 0 {name=l18 lab=vbnc}
N -750 -620 -690 -620 {lab=vss}
C {lab_pin.sym} -690 -620 0 1 {name=l19 lab=vss}
N -750 -590 -750 -480 {lab=fn}
N -750 -480 -750 -370 {lab=fn}
T {30 uA, short for a folding-node pole above
1 GHz, reads 0.98 and 1.03 of it at tt} -742 -580 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 770 -620 0 1 {name=M6 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 790 -620 0 1 {name=l20 lab=vbnc}
N 750 -620 690 -620 {lab=vss}
C {lab_pin.sym} 690 -620 0 0 {name=l21 lab=vss}
N 750 -590 750 -480 {lab=fp}
N 750 -480 750 -370 {lab=fp}
T {matched to M5} 742 -580 0 1 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -770 -340 0 0 {name=M3 l=0.5u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -790 -340 0 0 {name=l22 lab=vbn}
N -750 -340 -750 -310 {lab=vss}
N -750 -310 -750 -240 {lab=vss}
T {60 uA, 12 fingers of the 2 um bias diode, reads 1.01 and 1.06 of it (fast and low power) at tt, 0.96 and 0.99 at ss_cold, the folding
node sits 65 and 145 mV above its Vdsat at tt, 43 and 113 mV at ss_cold, the least of the four corners (bias_op testbench)} -742 -300 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 770 -340 0 1 {name=M4 l=0.5u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 790 -340 0 1 {name=l23 lab=vbn}
N 750 -340 750 -310 {lab=vss}
N 750 -310 750 -240 {lab=vss}
T {matched to M3} 742 -300 0 1 0.12 0.12 {}
C {sg13g2_pr/cap_cmim.sym} -1350 -450 0 0 {name=Cc1 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
N -750 -480 -1350 -480 {lab=fn}
N -1350 -420 -1950 -420 {lab=outp}
N -1350 -420 -1350 -370 {lab=outp}
C {lab_wire.sym} -1650 -420 0 0 {name=l24 lab=outp}
T {0.49 pF to the folding node of the half whose o1 drives M9,
crossover near 60 MHz at beta 0.31} -1470 -472 0 1 0.12 0.12 {}
C {sg13g2_pr/cap_cmim.sym} 1350 -450 0 1 {name=Cc2 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
N 750 -480 1350 -480 {lab=fp}
N 1350 -420 1950 -420 {lab=outn}
N 1350 -420 1350 -370 {lab=outn}
C {lab_wire.sym} 1650 -420 0 0 {name=l25 lab=outn}
T {matched to Cc1} 1470 -472 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1370 -340 0 0 {name=Mc1 l=0.4u w=20u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1390 -340 0 0 {name=l26 lab=ctl2}
C {lab_pin.sym} -1350 -340 0 0 {name=l_body_Mc1 lab=vss}
C {lab_pin.sym} -1350 -310 0 0 {name=l_source_Mc1 lab=mcs}
T {61 uA fast and 12.5 uA low power at tt (bias_op testbench), 5.0 and 4.7 sigma of its mismatch spread
in low-power mode at tt and ss_cold (branch-current spread record), the standing current of design review R9} -1342 -300 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1370 -340 0 1 {name=Mc2 l=0.4u w=20u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1390 -340 0 1 {name=l27 lab=ctl2}
C {lab_pin.sym} 1350 -340 0 1 {name=l_body_Mc2 lab=vss}
C {lab_pin.sym} 1350 -310 0 1 {name=l_source_Mc2 lab=mcs}
T {matched to Mc1} 1342 -300 0 1 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1370 -900 0 0 {name=MPD1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1390 -900 0 0 {name=l28 lab=pdab}
N -1350 -930 -1350 -1000 {lab=vdd}
N -1350 -900 -1350 -930 {lab=vdd}
N -1350 -870 -1350 -800 {lab=o1n}
C {lab_pin.sym} -1350 -800 0 0 {name=l29 lab=o1n}
T {pulls o1 to vdd asleep so the
class AB devices carry no current} -1342 -860 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1370 -900 0 1 {name=MPD2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1390 -900 0 1 {name=l30 lab=pdab}
N 1350 -930 1350 -1000 {lab=vdd}
N 1350 -900 1350 -930 {lab=vdd}
N 1350 -870 1350 -800 {lab=o1p}
C {lab_pin.sym} 1350 -800 0 1 {name=l31 lab=o1p}
T {matched to MPD1} 1342 -860 0 1 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1970 -900 0 0 {name=M9 l=0.3u w=60u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1990 -900 0 0 {name=l32 lab=o1n}
N -1950 -930 -1950 -1000 {lab=vdd}
N -1950 -900 -1950 -930 {lab=vdd}
N -1950 -870 -1950 -420 {lab=outp}
N -1950 -420 -1950 -370 {lab=outp}
T {150 uA when o1 sits at vref1, 30 fingers of the 2 um replica in the bias cell,
reads 1.01 and 1.08 of it at tt, 0.93 and 0.97 at ss_cold (bias_op testbench)} -1942 -860 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1970 -900 0 1 {name=M10 l=0.3u w=60u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1990 -900 0 1 {name=l33 lab=o1p}
N 1950 -930 1950 -1000 {lab=vdd}
N 1950 -900 1950 -930 {lab=vdd}
N 1950 -870 1950 -420 {lab=outn}
N 1950 -420 1950 -370 {lab=outn}
T {matched to M9} 1942 -860 0 1 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1970 -340 0 0 {name=M15 l=0.4u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
N -1950 -340 -1950 -310 {lab=vss}
N -1950 -310 -1950 -240 {lab=vss}
T {gain-scaled by 2.5, the output sits 0.2 V above the diode and draws about 15% more,
so I9 - I15 is the standing current of Mc1 and the output common mode lands on vcmo} -1942 -300 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1970 -340 0 1 {name=M16 l=0.4u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1950 -340 1950 -310 {lab=vss}
N 1950 -310 1950 -240 {lab=vss}
T {matched to M15} 1942 -300 0 1 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -2570 -900 0 0 {name=M11 l=0.3u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -2590 -900 0 0 {name=l34 lab=o1p}
N -2550 -930 -2550 -1000 {lab=vdd}
N -2550 -900 -2550 -930 {lab=vdd}
N -2550 -870 -2550 -400 {lab=m13}
N -2550 -400 -2550 -370 {lab=m13}
T {30 uA, a fifth of M9, feeds the active mirror from the opposite o1,
reads 1.04 and 1.14 of it at tt} -2542 -860 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2570 -900 0 1 {name=M12 l=0.3u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2590 -900 0 1 {name=l35 lab=o1n}
N 2550 -930 2550 -1000 {lab=vdd}
N 2550 -900 2550 -930 {lab=vdd}
N 2550 -870 2550 -400 {lab=m14}
N 2550 -400 2550 -370 {lab=m14}
T {matched to M11} 2542 -860 0 1 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -2530 -340 0 1 {name=M13 l=0.4u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N -2550 -340 -2550 -310 {lab=vss}
N -2550 -310 -2550 -240 {lab=vss}
N -2550 -400 -2490 -400 {lab=m13}
N -2490 -400 -2490 -340 {lab=m13}
N -2510 -340 -1990 -340 {lab=m13}
C {lab_wire.sym} -2250 -340 0 0 {name=l36 lab=m13}
T {mirror diode, long so its Vds step
to the output costs little current ratio} -2560 -300 0 1 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2530 -340 0 0 {name=M14 l=0.4u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2550 -340 2550 -310 {lab=vss}
N 2550 -310 2550 -240 {lab=vss}
N 2550 -400 2490 -400 {lab=m14}
N 2490 -400 2490 -340 {lab=m14}
N 2510 -340 1990 -340 {lab=m14}
C {lab_wire.sym} 2250 -340 0 0 {name=l37 lab=m14}
T {matched to M13} 2560 -300 0 0 0.12 0.12 {}
T {Pair end dummies} -76 -170 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -150 -90 0 0 {name=MD1 l=0.2u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -170 -90 0 0 {name=l64 lab=vdd}
C {lab_pin.sym} -130 -120 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} -130 -60 0 1 {name=l66 lab=tail}
N -130 -90 -110 -90 {lab=vdd}
C {lab_pin.sym} -110 -90 0 1 {name=l67 lab=vdd}
T {a finger of M1 at each end of the pair array,
held off with its gate and outer strip on vdd} -160 -40 0 1 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 -90 0 1 {name=MD2 l=0.2u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 -90 0 1 {name=l68 lab=vdd}
C {lab_pin.sym} 130 -120 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 130 -60 0 0 {name=l70 lab=tail}
N 130 -90 110 -90 {lab=vdd}
C {lab_pin.sym} 110 -90 0 0 {name=l71 lab=vdd}
T {matched to MD1} 160 -40 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1370 -140 0 0 {name=MPD3 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1390 -140 0 0 {name=l_MPD3_g lab=pdab}
C {lab_pin.sym} -1350 -170 0 1 {name=l_MPD3_d lab=mcs}
C {lab_pin.sym} -1350 -140 0 1 {name=l_MPD3_b lab=vss}
C {lab_pin.sym} -1350 -110 0 1 {name=l_MPD3_s lab=vss}
T {opens Mc1 and Mc2 asleep, so the held ctl2 no longer pulls the outputs down
and below it. The outputs rest where the next stage leaves them.
16 um drops under 5 mV at the standing current of Mc1 and Mc2} -1330 -120 0 0 0.12 0.12 {}
