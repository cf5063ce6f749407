v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias generator} -5100 -1240 0 0 0.5 0.5 {}
T {Reference input,
cascoded as the mode legs} -4700 -820 0 0 0.25 0.25 {}
T {Mode-scaled master leg} -4060 -1070 0 0 0.25 0.25 {}
T {Cascode leg and cascode diode} -2460 -1070 0 0 0.25 0.25 {}
T {PMOS legs and NMOS diodes} -1660 -1070 0 0 0.25 0.25 {}
T {NMOS legs, cascoded as the diode, and PMOS diodes} -860 -1070 0 0 0.25 0.25 {}
T {The NMOS diode MNB is cascoded so its drain sits at the folding-node level.
At ff_hot in low-power mode vbn falls to 0.17 V, under the 0.35 V folding node,
so MNB leaves saturation and the legs read 1.3 times their current.} -1660 -90 0 0 0.15 0.15 {}
T {First-stage replica} -4480 230 0 0 0.25 0.25 {}
T {Input common-mode reference vcmi, about 0.2 V above vss} -2580 230 0 0 0.25 0.25 {}
T {Output common-mode reference vcmo} -1000 160 0 0 0.25 0.25 {}
T {Power-down pulls} -480 230 0 0 0.25 0.25 {}
T {The replica is one half of the folded cascode at full size, with its MT2 gate closed on its own o1,
so that vb1 is the ctl1 that balances the stage, and CMFB1 then holds o1 at vref1 at every corner and mode.
CMFB1 carries any error of vb1 onto o1 one for one, and the class AB current follows o1 exponentially in
low-power mode. With the replica at a quarter of this size and MT2 a third of the tail there, ctl1 - vb1
read a sigma of 25 mV low power at tt (bias_op testbench, 30 samples), against 5.7 mV now.} -4480 1210 0 0 0.15 0.15 {}
T {The summing nodes fall about 60 mV below their p1 level in p2. Reset to vss, they would forward-bias
the drain junctions of the vcmi switches, which at 125 C drift the held phase by 0.1 % in a microsecond.
A follower holds vcmi at the drop of a 60 kohm resistor, from fixed legs that do not follow the mode.} -2580 1210 0 0 0.15 0.15 {}
T {Estimated wire loads} -4480 1400 0 0 0.25 0.25 {}
C {iopin.sym} -5100 -1000 0 0 {name=p0 lab=iref}
C {iopin.sym} -5100 -960 0 0 {name=p1 lab=mode}
C {iopin.sym} -5100 -920 0 0 {name=p2 lab=pda}
C {iopin.sym} -5100 -880 0 0 {name=p3 lab=pdab}
C {iopin.sym} 2000 -1000 0 1 {name=p4 lab=vbpt}
C {iopin.sym} 2000 -960 0 1 {name=p5 lab=vb1}
C {iopin.sym} 2000 -920 0 1 {name=p6 lab=vbn}
C {iopin.sym} 2000 -880 0 1 {name=p7 lab=vbnc}
C {iopin.sym} 2000 -840 0 1 {name=p8 lab=vbpl}
C {iopin.sym} 2000 -800 0 1 {name=p9 lab=vref1}
C {iopin.sym} 2000 -760 0 1 {name=p10 lab=vb2}
C {iopin.sym} 2000 -720 0 1 {name=p11 lab=vcmo}
C {iopin.sym} 2000 -680 0 1 {name=p12 lab=vcmi}
C {iopin.sym} -5100 -840 0 0 {name=p13 lab=vb1gate}
C {iopin.sym} 2000 -640 0 1 {name=p14 lab=vcmisource}
C {iopin.sym} -5100 -800 0 0 {name=p15 lab=vdd}
C {iopin.sym} -5100 -760 0 0 {name=p16 lab=vss}
C {iopin.sym} 2000 -600 0 1 {name=p17 lab=vclamp}
N -4500 -1000 400 -1000 {lab=vdd}
C {lab_pin.sym} -4500 -1000 0 0 {name=l_rail_a_vdd lab=vdd}
N -4500 -120 400 -120 {lab=vss}
C {lab_pin.sym} -4500 -120 0 0 {name=l_rail_a_vss lab=vss}
N -4500 300 1700 300 {lab=vdd}
C {lab_pin.sym} -4500 300 0 0 {name=l_rail_b_vdd lab=vdd}
N -4500 1180 1700 1180 {lab=vss}
C {lab_pin.sym} -4500 1180 0 0 {name=l_rail_b_vss lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -4420 -640 0 0 {name=MS0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -4440 -640 0 0 {name=l_MS0_g lab=pdab}
N -4400 -670 -4400 -720 {lab=iref}
C {lab_pin.sym} -4400 -720 0 0 {name=l_MS0_d lab=iref}
N -4400 -640 -4340 -640 {lab=vss}
C {lab_pin.sym} -4340 -640 0 1 {name=l_MS0_b lab=vss}
N -4400 -610 -4400 -530 {lab=ng0}
N -4400 -530 -4400 -450 {lab=ng0}
T {opens iref at power-down,
drops under 20 mV at 10 uA} -4410 -598 0 1 0.12 0.12 {}
N -4400 -530 -4280 -530 {lab=ng0}
N -4280 -530 -4280 -280 {lab=ng0}
N -4280 -280 -4280 -220 {lab=ng0}
N -4280 -280 -2460 -280 {lab=ng0}
C {lab_wire.sym} -4120 -280 0 0 {name=l_ng0_bus lab=ng0}
C {sg13g2_pr/sg13_lv_nmos.sym} -4420 -420 0 0 {name=MN0C l=0.13u w=3.333u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -4440 -420 0 0 {name=l_MN0C_g lab=vbnc}
N -4400 -420 -4340 -420 {lab=vss}
C {lab_pin.sym} -4340 -420 0 1 {name=l_MN0C_b lab=vss}
N -4400 -390 -4400 -250 {lab=n0}
C {lab_pin.sym} -4400 -320 0 0 {name=l_n0 lab=n0}
T {gate on the cascode drain, four fingers of the unit cascode,
so MN0 sees the drain voltage of the units} -4410 -378 0 1 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -4380 -220 0 1 {name=MN0 l=1u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N -4360 -220 -4280 -220 {lab=ng0}
N -4400 -220 -4400 -190 {lab=vss}
N -4400 -190 -4400 -120 {lab=vss}
T {10 uA, four fingers of the 1 um unit
that the mode legs repeat} -4410 -178 0 1 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -4020 -220 0 0 {name=MNM1 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -4040 -220 -4060 -220 {lab=ng0}
N -4060 -220 -4060 -280 {lab=ng0}
N -4000 -220 -4000 -190 {lab=vss}
N -4000 -190 -4000 -120 {lab=vss}
N -4000 -250 -4000 -610 {lab=mm1}
C {lab_pin.sym} -4000 -320 0 0 {name=l_mm1 lab=mm1}
T {unit 2.5 uA, the low-power current} -3992 -178 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -3620 -220 0 0 {name=MNM2 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -3640 -220 -3660 -220 {lab=ng0}
N -3660 -220 -3660 -280 {lab=ng0}
N -3600 -220 -3600 -190 {lab=vss}
N -3600 -190 -3600 -120 {lab=vss}
T {unit switched in by mode} -3592 -178 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -3220 -220 0 0 {name=MNM3 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -3240 -220 -3260 -220 {lab=ng0}
N -3260 -220 -3260 -280 {lab=ng0}
N -3200 -220 -3200 -190 {lab=vss}
N -3200 -190 -3200 -120 {lab=vss}
T {unit switched in by mode} -3192 -178 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -2820 -220 0 0 {name=MNM4 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -2840 -220 -2860 -220 {lab=ng0}
N -2860 -220 -2860 -280 {lab=ng0}
N -2800 -220 -2800 -190 {lab=vss}
N -2800 -190 -2800 -120 {lab=vss}
T {unit switched in by mode} -2792 -178 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -3620 -420 0 0 {name=MSM2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -3640 -420 0 0 {name=l_MSM2_g lab=mode}
N -3600 -420 -3530 -420 {lab=vss}
C {lab_pin.sym} -3530 -420 0 1 {name=l_MSM2_b lab=vss}
N -3600 -390 -3600 -250 {lab=mm2}
C {lab_pin.sym} -3600 -320 0 0 {name=l_mm2 lab=mm2}
N -3600 -450 -3600 -610 {lab=mc2}
C {lab_pin.sym} -3600 -530 0 0 {name=l_mc2 lab=mc2}
T {mode switch under its cascode, a few mV drop} -3592 -378 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -3220 -420 0 0 {name=MSM3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -3240 -420 0 0 {name=l_MSM3_g lab=mode}
N -3200 -420 -3130 -420 {lab=vss}
C {lab_pin.sym} -3130 -420 0 1 {name=l_MSM3_b lab=vss}
N -3200 -390 -3200 -250 {lab=mm3}
C {lab_pin.sym} -3200 -320 0 0 {name=l_mm3 lab=mm3}
N -3200 -450 -3200 -610 {lab=mc3}
C {lab_pin.sym} -3200 -530 0 0 {name=l_mc3 lab=mc3}
T {mode switch} -3192 -378 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -2820 -420 0 0 {name=MSM4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -2840 -420 0 0 {name=l_MSM4_g lab=mode}
N -2800 -420 -2730 -420 {lab=vss}
C {lab_pin.sym} -2730 -420 0 1 {name=l_MSM4_b lab=vss}
N -2800 -390 -2800 -250 {lab=mm4}
C {lab_pin.sym} -2800 -320 0 0 {name=l_mm4 lab=mm4}
N -2800 -450 -2800 -610 {lab=mc4}
C {lab_pin.sym} -2800 -530 0 0 {name=l_mc4 lab=mc4}
T {mode switch} -2792 -378 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -4020 -640 0 0 {name=MNMC1 l=0.13u w=0.833u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -4040 -640 0 0 {name=l_MNMC1_g lab=vbnc}
N -4000 -640 -3930 -640 {lab=vss}
C {lab_pin.sym} -3930 -640 0 1 {name=l_MNMC1_b lab=vss}
N -4000 -670 -4000 -720 {lab=vbp0}
T {one cascode a unit at the density of MN0C,
so the unit drains sit at n0 in both modes} -3992 -598 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -3620 -640 0 0 {name=MNMC2 l=0.13u w=0.833u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -3640 -640 0 0 {name=l_MNMC2_g lab=vbnc}
N -3600 -640 -3530 -640 {lab=vss}
C {lab_pin.sym} -3530 -640 0 1 {name=l_MNMC2_b lab=vss}
N -3600 -670 -3600 -720 {lab=vbp0}
T {unit cascode} -3592 -598 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -3220 -640 0 0 {name=MNMC3 l=0.13u w=0.833u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -3240 -640 0 0 {name=l_MNMC3_g lab=vbnc}
N -3200 -640 -3130 -640 {lab=vss}
C {lab_pin.sym} -3130 -640 0 1 {name=l_MNMC3_b lab=vss}
N -3200 -670 -3200 -720 {lab=vbp0}
T {unit cascode} -3192 -598 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -2820 -640 0 0 {name=MNMC4 l=0.13u w=0.833u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -2840 -640 0 0 {name=l_MNMC4_g lab=vbnc}
N -2800 -640 -2730 -640 {lab=vss}
C {lab_pin.sym} -2730 -640 0 1 {name=l_MNMC4_b lab=vss}
N -2800 -670 -2800 -720 {lab=vbp0}
T {unit cascode} -2792 -598 0 0 0.12 0.12 {}
N -4000 -720 -2800 -720 {lab=vbp0}
C {lab_wire.sym} -3700 -720 0 0 {name=l_vbp0_bus lab=vbp0}
C {sg13g2_pr/sg13_lv_pmos.sym} -3420 -900 0 0 {name=MP0 l=1u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N -3400 -930 -3400 -1000 {lab=vdd}
N -3400 -900 -3400 -930 {lab=vdd}
N -3400 -870 -3400 -800 {lab=vbp0}
N -3400 -800 -3400 -720 {lab=vbp0}
N -3440 -900 -3460 -900 {lab=vbp0}
N -3460 -900 -3460 -800 {lab=vbp0}
N -3460 -800 -3400 -800 {lab=vbp0}
T {10 uA fast or 2.5 uA low power sets every line below, reads 1.01 and 1.02 of it at tt,
0.99 and 1.00 at ss_cold (bias_op testbench, fast and low power)} -3392 -858 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -2420 -220 0 0 {name=MNM5 l=1u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N -2440 -220 -2460 -220 {lab=ng0}
N -2460 -220 -2460 -280 {lab=ng0}
N -2400 -220 -2400 -190 {lab=vss}
N -2400 -190 -2400 -120 {lab=vss}
N -2400 -250 -2400 -800 {lab=vbpf}
N -2400 -800 -2400 -870 {lab=vbpf}
C {lab_pin.sym} -2400 -600 0 0 {name=l_vbpf lab=vbpf}
T {5 uA fixed, so the folding node does not fall to 0.1 V in low-power mode, uncascoded
because vbnc comes from this leg, so its drain at vbpf gives it 1.20 times its current
at tt and 1.16 at ss_cold (bias_op testbench)} -2392 -178 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -2420 -900 0 0 {name=MPF l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -2400 -930 -2400 -1000 {lab=vdd}
N -2400 -900 -2400 -930 {lab=vdd}
N -2440 -900 -2460 -900 {lab=vbpf}
N -2460 -900 -2460 -800 {lab=vbpf}
N -2460 -800 -2400 -800 {lab=vbpf}
T {fixed master} -2392 -858 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -2020 -900 0 0 {name=MPC l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -2000 -930 -2000 -1000 {lab=vdd}
N -2000 -900 -2000 -930 {lab=vdd}
N -2040 -900 -2060 -900 {lab=vbpf}
N -2060 -900 -2060 -800 {lab=vbpf}
N -2060 -800 -2400 -800 {lab=vbpf}
N -2000 -870 -2000 -500 {lab=vbnc}
N -2000 -500 -2000 -450 {lab=vbnc}
C {lab_pin.sym} -2000 -700 0 1 {name=l_vbnc lab=vbnc}
T {5 uA into the cascode stack in both modes} -1992 -858 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -2020 -420 0 0 {name=MNC l=0.13u w=1.667u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -2040 -420 -2060 -420 {lab=vbnc}
N -2060 -420 -2060 -500 {lab=vbnc}
N -2060 -500 -2000 -500 {lab=vbnc}
N -2000 -420 -1930 -420 {lab=vss}
C {lab_pin.sym} -1930 -420 0 1 {name=l_MNC_b lab=vss}
N -2000 -390 -2000 -250 {lab=mc}
C {lab_pin.sym} -2000 -320 0 0 {name=l_mc lab=mc}
T {replica of M5 at its current density} -1992 -378 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -2020 -220 0 0 {name=MNC2 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -2040 -220 0 0 {name=l_MNC2_g lab=vbnc}
N -2000 -220 -2000 -190 {lab=vss}
N -2000 -190 -2000 -120 {lab=vss}
T {narrow triode foot that holds the folding node at 0.21 V fast and 0.26 V low power
at tt, 0.16 and 0.21 V at ss_cold (bias_op testbench, fast and low power)} -1992 -178 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1620 -900 0 0 {name=MPA l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1640 -900 0 0 {name=l_MPA_g lab=vbp0}
N -1600 -930 -1600 -1000 {lab=vdd}
N -1600 -900 -1600 -930 {lab=vdd}
N -1600 -870 -1600 -450 {lab=vbn}
C {lab_pin.sym} -1600 -700 0 1 {name=l_vbn lab=vbn}
T {5 uA into the sink diode} -1592 -858 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1620 -420 0 0 {name=MNBC l=0.2u w=1.667u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1640 -420 0 0 {name=l_MNBC_g lab=vbnc}
N -1600 -420 -1530 -420 {lab=vss}
C {lab_pin.sym} -1530 -420 0 1 {name=l_MNBC_b lab=vss}
N -1600 -390 -1600 -250 {lab=nb}
C {lab_pin.sym} -1600 -320 0 0 {name=l_nb lab=nb}
T {longer than the M5 replica because its drain sits 0.35 V lower,
so nb lands on the folding node and MNB on the drain voltage of M3} -1592 -378 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1620 -220 0 0 {name=MNB l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1640 -220 0 0 {name=l_MNB_g lab=vbn}
N -1600 -220 -1600 -190 {lab=vss}
N -1600 -190 -1600 -120 {lab=vss}
T {gate on the cascode drain, unit of M3 and M4 (12 fingers, 60 uA), reads 1.02 and 1.04
of 5 uA at tt, 0.99 and 1.01 at ss_cold (bias_op testbench, fast and low power)} -1592 -178 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1220 -900 0 0 {name=MPD l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1240 -900 0 0 {name=l_MPD_g lab=vbp0}
N -1200 -930 -1200 -1000 {lab=vdd}
N -1200 -900 -1200 -930 {lab=vdd}
N -1200 -870 -1200 -300 {lab=vb2}
N -1200 -300 -1200 -250 {lab=vb2}
C {lab_pin.sym} -1200 -700 0 1 {name=l_vb2 lab=vb2}
T {5 uA into the Mc diode} -1192 -858 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1220 -220 0 0 {name=MND l=0.4u w=1.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -1240 -220 -1260 -220 {lab=vb2}
N -1260 -220 -1260 -300 {lab=vb2}
N -1260 -300 -1200 -300 {lab=vb2}
C {lab_pin.sym} -1200 -220 0 1 {name=l_MND_b lab=vss}
C {lab_pin.sym} -1200 -190 0 1 {name=l_MND_s lab=vb2s}
T {reference of Mc1 and Mc2 and of CMFB2, Mc1 (10.5 times this diode) draws about I9 - I15
near ctl2 = vb2, and ctl2 - vb2 reads -15 and -28 mV at tt, -6 and -15 mV at ss_cold,
-23 and -44 mV at ff_hot (bias_op testbench, fast and low power)} -1192 -178 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -820 -900 0 0 {name=MPT l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N -800 -930 -800 -1000 {lab=vdd}
N -800 -900 -800 -930 {lab=vdd}
N -840 -900 -860 -900 {lab=vbpt}
N -860 -900 -860 -800 {lab=vbpt}
N -860 -800 -800 -800 {lab=vbpt}
N -800 -870 -800 -800 {lab=vbpt}
N -800 -800 -800 -450 {lab=vbpt}
C {lab_pin.sym} -800 -700 0 1 {name=l_vbpt lab=vbpt}
T {unit of the tail (MT1 8 units, MT2 4 units), 1 um long as the tail} -792 -858 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -820 -420 0 0 {name=MNEC l=0.13u w=1.667u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -840 -420 0 0 {name=l_MNEC_g lab=vbnc}
N -800 -420 -730 -420 {lab=vss}
C {lab_pin.sym} -730 -420 0 1 {name=l_MNEC_b lab=vss}
N -800 -390 -800 -250 {lab=ne}
C {lab_pin.sym} -800 -320 0 0 {name=l_ne lab=ne}
T {holds the drain of MNE at that of MNB} -792 -378 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -820 -220 0 0 {name=MNE l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -840 -220 0 0 {name=l_MNE_g lab=vbn}
N -800 -220 -800 -190 {lab=vss}
N -800 -190 -800 -120 {lab=vss}
T {5 uA from the tail diode, reads 0.99 and 1.04 of it at tt,
0.94 and 0.96 at ss_cold (bias_op testbench, fast and low power)} -792 -178 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -420 -900 0 0 {name=MPL l=2u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N -400 -930 -400 -1000 {lab=vdd}
N -400 -900 -400 -930 {lab=vdd}
N -440 -900 -460 -900 {lab=vbpl}
N -460 -900 -460 -800 {lab=vbpl}
N -460 -800 -400 -800 {lab=vbpl}
N -400 -870 -400 -800 {lab=vbpl}
N -400 -800 -400 -450 {lab=vbpl}
C {lab_pin.sym} -400 -700 0 1 {name=l_vbpl lab=vbpl}
T {unit of M7 and M8 (2 um fingers, 6 units, 30 uA)} -392 -858 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -420 -420 0 0 {name=MNFC l=0.13u w=1.667u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -440 -420 0 0 {name=l_MNFC_g lab=vbnc}
N -400 -420 -330 -420 {lab=vss}
C {lab_pin.sym} -330 -420 0 1 {name=l_MNFC_b lab=vss}
N -400 -390 -400 -250 {lab=nf}
C {lab_pin.sym} -400 -320 0 0 {name=l_nf lab=nf}
T {as MNEC} -392 -378 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -420 -220 0 0 {name=MNF l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -440 -220 0 0 {name=l_MNF_g lab=vbn}
N -400 -220 -400 -190 {lab=vss}
N -400 -190 -400 -120 {lab=vss}
T {5 uA from the load diode, 0.99 and 1.04 at tt,
0.93 and 0.96 at ss_cold} -392 -178 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -900 0 0 {name=MPR l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 0 -930 0 -1000 {lab=vdd}
N 0 -900 0 -930 {lab=vdd}
N -40 -900 -60 -900 {lab=vref1}
N -60 -900 -60 -800 {lab=vref1}
N -60 -800 0 -800 {lab=vref1}
N 0 -870 0 -800 {lab=vref1}
N 0 -800 0 -450 {lab=vref1}
C {lab_pin.sym} 0 -700 0 1 {name=l_vref1 lab=vref1}
T {replica of M9 at a thirtieth, drawn as one of its
2 um fingers, its Vsg sets the o1 level} 8 -858 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -420 0 0 {name=MNGC l=0.13u w=1.667u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -40 -420 0 0 {name=l_MNGC_g lab=vbnc}
N 0 -420 70 -420 {lab=vss}
C {lab_pin.sym} 70 -420 0 1 {name=l_MNGC_b lab=vss}
N 0 -390 0 -250 {lab=ng}
C {lab_pin.sym} 0 -320 0 0 {name=l_ng lab=ng}
T {as MNEC} 8 -378 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -220 0 0 {name=MNG l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -40 -220 0 0 {name=l_MNG_g lab=vbn}
N 0 -220 0 -190 {lab=vss}
N 0 -190 0 -120 {lab=vss}
T {5 uA from the replica, 0.99 and 1.04 at tt,
0.94 and 0.96 at ss_cold} 8 -178 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -940 0 0 {name=MSPT l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 -940 0 0 {name=l_MSPT_g lab=mode}
N 400 -970 400 -1000 {lab=vdd}
N 400 -940 400 -970 {lab=vdd}
N 400 -910 400 -850 {lab=pt2}
C {lab_wire.sym} 400 -880 0 0 {name=l_pt2 lab=pt2}
T {low-power switch, on with mode low} 408 -978 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -820 0 0 {name=MPT2 l=1u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 -820 0 0 {name=l_MPT2_g lab=vbpt}
N 400 -820 470 -820 {lab=vdd}
C {lab_pin.sym} 470 -820 0 1 {name=l_MPT2_b lab=vdd}
N 400 -790 400 -700 {lab=vbpt}
C {lab_pin.sym} 400 -700 0 1 {name=l_MPT2_d lab=vbpt}
T {two units beside MPT in low-power mode, so MT1 carries a third
of its share there and MT2, on ctl1, the other two thirds of the tail.
MT2 then has the transconductance to take up the current mismatch of the
folding sinks and the replica with a small move of ctl1 and o1.
MT1 reads 1.07 of its low-power share at tt and 0.98 at ss_cold (bias_op testbench)} 408 -778 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -4220 400 0 0 {name=MRT1 l=1u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -4240 400 0 0 {name=l_MRT1_g lab=vbpt}
N -4200 370 -4200 300 {lab=vdd}
N -4200 400 -4200 370 {lab=vdd}
N -4200 430 -4200 480 {lab=rt}
T {half of MT1, the replica carries half a tail} -4192 442 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -3820 400 0 0 {name=MRT2 l=1u w=8u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -3840 400 0 0 {name=l_MRT2_g lab=vb1gate}
N -3800 370 -3800 300 {lab=vdd}
N -3800 400 -3800 370 {lab=vdd}
N -3800 430 -3800 480 {lab=rt}
T {half the width of MT2 in its own 1.6 um fingers, its gate is the servoed vb1 (tied at the top level,
and opened by the bias_loops testbench), ctl1 - vb1 reads -1.0 to -1.9 mV fast and -2.6 to -5.7 mV
low power at the four corners, with a sigma of 5.7 mV low power over 30 mismatch samples at tt
(bias_op testbench)} -3792 495 0 0 0.12 0.12 {}
N -4200 480 -3800 480 {lab=rt}
C {lab_wire.sym} -4080 480 0 0 {name=l_rt lab=rt}
C {sg13g2_pr/sg13_lv_pmos.sym} -4020 660 0 0 {name=MRI l=0.2u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -4040 660 0 0 {name=l_MRI_g lab=vss}
N -4000 630 -4000 480 {lab=rt}
N -4000 660 -3930 660 {lab=vdd}
C {lab_pin.sym} -3930 660 0 1 {name=l_MRI_b lab=vdd}
N -4000 690 -4000 780 {lab=rf}
N -4000 780 -3400 780 {lab=rf}
C {lab_wire.sym} -3700 780 0 0 {name=l_rf lab=rf}
T {M1 with its gate at vss, 0.22 V under the gates of the pair at vcmi at tt,
which the sizes of MRT2 and MRS take up, body on vdd as M1} -3992 702 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -3420 400 0 0 {name=MRL l=2u w=24u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -3440 400 0 0 {name=l_MRL_g lab=vbpl}
N -3400 370 -3400 300 {lab=vdd}
N -3400 400 -3400 370 {lab=vdd}
N -3400 430 -3400 530 {lab=vb1}
N -3400 530 -3400 630 {lab=vb1}
T {M7, its drain is the replica o1} -3392 442 0 0 0.12 0.12 {}
N -3400 530 -3100 530 {lab=vb1}
N -3100 530 -3100 570 {lab=vb1}
C {lab_wire.sym} -3220 530 0 0 {name=l_vb1 lab=vb1}
C {sg13g2_pr/sg13_lv_nmos.sym} -3420 660 0 0 {name=MRC l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -3440 660 0 0 {name=l_MRC_g lab=vbnc}
N -3400 660 -3330 660 {lab=vss}
C {lab_pin.sym} -3330 660 0 1 {name=l_MRC_b lab=vss}
N -3400 690 -3400 780 {lab=rf}
N -3400 780 -3400 1050 {lab=rf}
T {as M5} -3392 702 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -3420 1080 0 0 {name=MRS l=0.5u w=24.4u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -3440 1080 0 0 {name=l_MRS_g lab=vbn}
N -3400 1080 -3400 1110 {lab=vss}
N -3400 1110 -3400 1180 {lab=vss}
T {M3, 2% wide to centre ctl1 - vb1 over the corners} -3392 1122 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cmim.sym} -3100 600 0 0 {name=CR1 model=cap_cmim w=18.3u l=18.3u m=1 spiceprefix=X}
N -3100 630 -3100 1180 {lab=vss}
T {0.5 pF, dominant pole of the replica loop, which crosses over at 20.6 MHz fast
and 15.7 MHz low power at tt with 103 and 98 deg of margin (bias_loops testbench),
and a reservoir for the CMFB1 refresh} -3090 650 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -2520 1080 0 0 {name=MQ10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -2540 1080 0 0 {name=l_MQ10_g lab=pda}
N -2500 1080 -2500 1110 {lab=vss}
N -2500 1110 -2500 1180 {lab=vss}
N -2500 1050 -2500 1000 {lab=vgf}
C {lab_pin.sym} -2500 1000 0 0 {name=l_MQ10_d lab=vgf}
T {follower gate to vss asleep} -2492 1122 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -2220 400 0 0 {name=MPG l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -2240 400 0 0 {name=l_MPG_g lab=vbpf}
N -2200 370 -2200 300 {lab=vdd}
N -2200 400 -2200 370 {lab=vdd}
N -2200 430 -2200 530 {lab=vgf}
N -2200 530 -2200 580 {lab=vgf}
N -2200 580 -2200 630 {lab=vgf}
T {2.5 uA from the fixed master} -2192 442 0 0 0.12 0.12 {}
N -2200 530 -1860 530 {lab=vgf}
N -1860 530 -1860 660 {lab=vgf}
N -1860 660 -1840 660 {lab=vgf}
C {lab_wire.sym} -1980 530 0 0 {name=l_vgf lab=vgf}
C {sg13g2_pr/sg13_lv_nmos.sym} -2220 660 0 0 {name=MNG2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -2240 660 -2260 660 {lab=vgf}
N -2260 660 -2260 580 {lab=vgf}
N -2260 580 -2200 580 {lab=vgf}
N -2200 660 -2130 660 {lab=vss}
C {lab_pin.sym} -2130 660 0 1 {name=l_MNG2_b lab=vss}
N -2200 690 -2200 820 {lab=vrc}
C {lab_pin.sym} -2200 760 0 0 {name=l_vrc lab=vrc}
T {replica of the follower
at its current density} -2192 702 0 0 0.12 0.12 {}
C {sg13g2_pr/rppd.sym} -2200 850 0 0 {name=RCM model=rppd body=vss w=0.5u l=115u b=0 m=1 spiceprefix=X}
N -2200 880 -2200 1180 {lab=vss}
T {60 kohm, sets vcmi at 0.22 V at tt
and 0.21 V at ss_cold (bias_op testbench)} -2190 900 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1820 660 0 0 {name=MNFL l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -1800 630 -1800 300 {lab=vdd}
N -1800 660 -1730 660 {lab=vss}
C {lab_pin.sym} -1730 660 0 1 {name=l_MNFL_b lab=vss}
N -1800 690 -1800 740 {lab=vcmisource}
C {lab_pin.sym} -1800 740 0 1 {name=l_MNFL_s lab=vcmisource}
T {follower, sources the summing-node charge each p1,
its source tied to vcmi at the top level} -1792 760 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1520 1080 0 0 {name=MNSK l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1540 1080 0 0 {name=l_MNSK_g lab=ng0}
N -1500 1080 -1500 1110 {lab=vss}
N -1500 1110 -1500 1180 {lab=vss}
N -1500 1050 -1500 900 {lab=vcmi}
N -1500 900 -1250 900 {lab=vcmi}
N -1250 900 -1250 930 {lab=vcmi}
C {lab_wire.sym} -1380 900 0 0 {name=l_vcmi lab=vcmi}
T {2.5 uA bias of the follower, off asleep with ng0} -1492 1122 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cmim.sym} -1250 960 0 0 {name=CCM model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
N -1250 990 -1250 1180 {lab=vss}
T {1 pF reservoir for the 0.2 pC that the summing nodes take in each p1. With the network
on vcmi the follower crosses over at 2.4 MHz at tt (bias_loops testbench), a time constant
near 65 ns, so vcmi recovers over a few phases and not within one p1} -1240 1005 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -820 400 0 0 {name=MPV l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -840 400 0 0 {name=l_MPV_g lab=pda}
N -800 370 -800 300 {lab=vdd}
N -800 400 -800 370 {lab=vdd}
N -800 430 -800 530 {lab=vtop}
C {lab_pin.sym} -800 490 0 0 {name=l_vtop lab=vtop}
T {divider opens at power-down} -792 442 0 0 0.12 0.12 {}
C {sg13g2_pr/rppd.sym} -800 560 0 0 {name=RV1 model=rppd body=vss w=0.5u l=115u b=0 m=1 spiceprefix=X}
T {60 kohm, 10 uA through the divider} -790 614 0 0 0.12 0.12 {}
N -800 590 -800 730 {lab=vcmo}
C {lab_pin.sym} -800 680 0 0 {name=l_vcmo lab=vcmo}
C {sg13g2_pr/rppd.sym} -800 760 0 0 {name=RV2 model=rppd body=vss w=0.5u l=115u b=0 m=1 spiceprefix=X}
T {matched to RV1 so vcmo = vdd/2} -790 814 0 0 0.12 0.12 {}
N -800 790 -800 1050 {lab=vbot}
C {lab_pin.sym} -800 920 0 0 {name=l_vbot lab=vbot}
C {sg13g2_pr/sg13_lv_nmos.sym} -820 1080 0 0 {name=MNV l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -840 1080 0 0 {name=l_MNV_g lab=pdab}
N -800 1080 -800 1110 {lab=vss}
N -800 1110 -800 1180 {lab=vss}
T {divider opens at power-down} -792 1122 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -420 400 0 0 {name=MQ4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -440 400 0 0 {name=l_MQ4_g lab=pdab}
N -400 370 -400 300 {lab=vdd}
N -400 400 -400 370 {lab=vdd}
N -400 430 -400 480 {lab=vbp0}
C {lab_pin.sym} -400 480 0 0 {name=l_MQ4_d lab=vbp0}
T {PMOS lines to vdd asleep} -392 442 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 400 0 0 {name=MQ5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -40 400 0 0 {name=l_MQ5_g lab=pdab}
N 0 370 0 300 {lab=vdd}
N 0 400 0 370 {lab=vdd}
N 0 430 0 480 {lab=vbpt}
C {lab_pin.sym} 0 480 0 0 {name=l_MQ5_d lab=vbpt}
T {off rail} 8 442 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 400 0 0 {name=MQ6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 400 0 0 {name=l_MQ6_g lab=pdab}
N 400 370 400 300 {lab=vdd}
N 400 400 400 370 {lab=vdd}
N 400 430 400 480 {lab=vbpl}
C {lab_pin.sym} 400 480 0 0 {name=l_MQ6_d lab=vbpl}
T {off rail} 408 442 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 400 0 0 {name=MQ7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 400 0 0 {name=l_MQ7_g lab=pdab}
N 800 370 800 300 {lab=vdd}
N 800 400 800 370 {lab=vdd}
N 800 430 800 480 {lab=vref1}
C {lab_pin.sym} 800 480 0 0 {name=l_MQ7_d lab=vref1}
T {off rail} 808 442 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 400 0 0 {name=MQ8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 400 0 0 {name=l_MQ8_g lab=pdab}
N 1200 370 1200 300 {lab=vdd}
N 1200 400 1200 370 {lab=vdd}
N 1200 430 1200 480 {lab=vbpf}
C {lab_pin.sym} 1200 480 0 0 {name=l_MQ8_d lab=vbpf}
T {off rail} 1208 442 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -420 1080 0 0 {name=MQ0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -440 1080 0 0 {name=l_MQ0_g lab=pda}
N -400 1080 -400 1110 {lab=vss}
N -400 1110 -400 1180 {lab=vss}
N -400 1050 -400 1000 {lab=ng0}
C {lab_pin.sym} -400 1000 0 0 {name=l_MQ0_d lab=ng0}
T {NMOS lines to vss asleep} -392 1122 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 1080 0 0 {name=MQ1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -40 1080 0 0 {name=l_MQ1_g lab=pda}
N 0 1080 0 1110 {lab=vss}
N 0 1110 0 1180 {lab=vss}
N 0 1050 0 1000 {lab=vbn}
C {lab_pin.sym} 0 1000 0 0 {name=l_MQ1_d lab=vbn}
T {off rail} 8 1122 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 1080 0 0 {name=MQ2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 1080 0 0 {name=l_MQ2_g lab=pda}
N 400 1080 400 1110 {lab=vss}
N 400 1110 400 1180 {lab=vss}
N 400 1050 400 1000 {lab=vbnc}
C {lab_pin.sym} 400 1000 0 0 {name=l_MQ2_d lab=vbnc}
T {off rail} 408 1122 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1080 0 0 {name=MQ11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 1080 0 0 {name=l_MQ11_g lab=pdab}
N 800 1080 800 1110 {lab=vss}
N 800 1110 800 1180 {lab=vss}
N 800 1050 800 1000 {lab=vb2s}
C {lab_pin.sym} 800 1000 0 0 {name=l_MQ11_d lab=vb2s}
T {source of MND, opened asleep so that
MQ3 can lift vb2 with no current} 808 1122 0 0 0.12 0.12 {}
C {capa.sym} -4400 1500 0 0 {name=CW1 value=3f m=1}
C {lab_pin.sym} -4400 1470 0 0 {name=l_CW1_p lab=ng0}
C {lab_pin.sym} -4400 1530 0 0 {name=l_CW1_m lab=vss}
T {mirror gate route} -4330 1480 0 0 0.12 0.12 {}
C {capa.sym} -3900 1500 0 0 {name=CW2 value=3f m=1}
C {lab_pin.sym} -3900 1470 0 0 {name=l_CW2_p lab=vbp0}
C {lab_pin.sym} -3900 1530 0 0 {name=l_CW2_m lab=vss}
T {master gate route} -3830 1480 0 0 0.12 0.12 {}
C {capa.sym} -3400 1500 0 0 {name=CW10 value=2f m=1}
C {lab_pin.sym} -3400 1470 0 0 {name=l_CW10_p lab=vbpf}
C {lab_pin.sym} -3400 1530 0 0 {name=l_CW10_m lab=vss}
T {fixed master gate route} -3330 1480 0 0 0.12 0.12 {}
C {capa.sym} -2900 1500 0 0 {name=CW3 value=15f m=1}
C {lab_pin.sym} -2900 1470 0 0 {name=l_CW3_p lab=vbn}
C {lab_pin.sym} -2900 1530 0 0 {name=l_CW3_m lab=vss}
T {long route to the OTA sinks} -2830 1480 0 0 0.12 0.12 {}
C {capa.sym} -2400 1500 0 0 {name=CW4 value=15f m=1}
C {lab_pin.sym} -2400 1470 0 0 {name=l_CW4_p lab=vbnc}
C {lab_pin.sym} -2400 1530 0 0 {name=l_CW4_m lab=vss}
T {long route to the OTA cascodes} -2330 1480 0 0 0.12 0.12 {}
C {capa.sym} -1900 1500 0 0 {name=CW5 value=15f m=1}
C {lab_pin.sym} -1900 1470 0 0 {name=l_CW5_p lab=vbpt}
C {lab_pin.sym} -1900 1530 0 0 {name=l_CW5_m lab=vss}
T {long route to the OTA tail} -1830 1480 0 0 0.12 0.12 {}
C {capa.sym} -1400 1500 0 0 {name=CW11 value=10f m=1}
C {lab_pin.sym} -1400 1470 0 0 {name=l_CW11_p lab=vb1}
C {lab_pin.sym} -1400 1530 0 0 {name=l_CW11_m lab=vss}
T {route to CMFB1} -1330 1480 0 0 0.12 0.12 {}
C {capa.sym} -900 1500 0 0 {name=CW6 value=15f m=1}
C {lab_pin.sym} -900 1470 0 0 {name=l_CW6_p lab=vbpl}
C {lab_pin.sym} -900 1530 0 0 {name=l_CW6_m lab=vss}
T {long route to the OTA loads} -830 1480 0 0 0.12 0.12 {}
C {capa.sym} -400 1500 0 0 {name=CW7 value=10f m=1}
C {lab_pin.sym} -400 1470 0 0 {name=l_CW7_p lab=vref1}
C {lab_pin.sym} -400 1530 0 0 {name=l_CW7_m lab=vss}
T {route to CMFB1} -330 1480 0 0 0.12 0.12 {}
C {capa.sym} 100 1500 0 0 {name=CW8 value=10f m=1}
C {lab_pin.sym} 100 1470 0 0 {name=l_CW8_p lab=vb2}
C {lab_pin.sym} 100 1530 0 0 {name=l_CW8_m lab=vss}
T {route to CMFB2} 170 1480 0 0 0.12 0.12 {}
C {capa.sym} 600 1500 0 0 {name=CW9 value=10f m=1}
C {lab_pin.sym} 600 1470 0 0 {name=l_CW9_p lab=vcmo}
C {lab_pin.sym} 600 1530 0 0 {name=l_CW9_m lab=vss}
T {route to CMFB2} 670 1480 0 0 0.12 0.12 {}
C {capa.sym} 1100 1500 0 0 {name=CW12 value=10f m=1}
C {lab_pin.sym} 1100 1470 0 0 {name=l_CW12_p lab=vcmi}
C {lab_pin.sym} 1100 1530 0 0 {name=l_CW12_m lab=vss}
T {route to the vcmi switches} 1170 1480 0 0 0.12 0.12 {}
C {capa.sym} 1600 1500 0 0 {name=CW13 value=3f m=1}
C {lab_pin.sym} 1600 1470 0 0 {name=l_CW13_p lab=pt2}
C {lab_pin.sym} 1600 1530 0 0 {name=l_CW13_m lab=vss}
T {MSPT to MPT2} 1670 1480 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 400 0 0 {name=MQ9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 400 0 0 {name=l_MQ9_g lab=pdab}
N 1600 370 1600 300 {lab=vdd}
N 1600 400 1600 370 {lab=vdd}
N 1600 430 1600 480 {lab=vb1}
C {lab_pin.sym} 1600 480 0 0 {name=l_MQ9_d lab=vb1}
T {replica o1 to vdd asleep, so MRT2 is off} 1608 442 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2380 400 0 0 {name=MQ3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2360 400 0 0 {name=l_MQ3_g lab=pdab}
C {lab_pin.sym} 2400 370 0 1 {name=l_MQ3_s lab=vdd}
N 2400 400 2400 370 {lab=vdd}
N 2400 430 2400 480 {lab=vb2}
C {lab_pin.sym} 2400 480 0 0 {name=l_MQ3_d lab=vb2}
T {vb2 to vdd asleep, above the CMFB2 plates,
so its NMOS-only refresh switches stay off} 2408 442 0 0 0.12 0.12 {}
T {Clamp level of the boosted CMFB gate lines} 2600 -1070 0 0 0.25 0.25 {}
T {A fixed current into a poly resistor gives the clamp gate of ophab_clkgen a level that does
not follow vdd, so the boosted lines stay under the kit's rating at 1.32 V. Asleep ng0
falls to vss, the leg turns off and the resistor pulls the gate to vss, which holds the lines at vdd.} 2600 -1010 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2820 -700 0 0 {name=MNCLC l=0.13u w=1.667u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2800 -700 0 0 {name=l_MNCLC_g lab=vbnc}
C {lab_pin.sym} 2840 -730 0 1 {name=l_MNCLC_d lab=vclp}
C {lab_pin.sym} 2840 -700 0 1 {name=l_MNCLC_b lab=vss}
C {lab_pin.sym} 2840 -670 0 1 {name=l_MNCLC_s lab=ncl}
T {cascode as the other legs, so the current does not follow vdd} 2860 -660 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2820 -600 0 0 {name=MNCL l=1u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2800 -600 0 0 {name=l_MNCL_g lab=ng0}
C {lab_pin.sym} 2840 -630 0 1 {name=l_MNCL_d lab=ncl}
C {lab_pin.sym} 2840 -600 0 1 {name=l_MNCL_b lab=vss}
C {lab_pin.sym} 2840 -570 0 1 {name=l_MNCL_s lab=vss}
T {two units of the iref mirror, 5 uA in both modes} 2860 -560 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2420 -900 0 0 {name=MPCD l=2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2400 -900 0 0 {name=l_MPCD_g lab=vclp}
C {lab_pin.sym} 2440 -930 0 1 {name=l_MPCD_s lab=vdd}
C {lab_pin.sym} 2440 -900 0 1 {name=l_MPCD_b lab=vdd}
C {lab_pin.sym} 2440 -870 0 1 {name=l_MPCD_d lab=vclp}
T {wide diode, so MPCL keeps its current with 0.15 V across it at 1.08 V} 2460 -860 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2620 -800 0 0 {name=MPCL l=2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2600 -800 0 0 {name=l_MPCL_g lab=vclp}
C {lab_pin.sym} 2640 -830 0 1 {name=l_MPCL_s lab=vdd}
C {lab_pin.sym} 2640 -800 0 1 {name=l_MPCL_b lab=vdd}
C {lab_pin.sym} 2640 -770 0 1 {name=l_MPCL_d lab=vclamp}
T {mirrors 5 uA into RCL, long for a small change of current with its drain} 2660 -760 0 0 0.12 0.12 {}
C {sg13g2_pr/rppd.sym} 2640 -600 0 0 {name=RCL model=rppd body=vss w=0.5u l=330u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 2640 -630 0 0 {name=l_RCL_p lab=vclamp}
C {lab_pin.sym} 2640 -570 0 0 {name=l_RCL_m lab=vss}
T {172 kohm, rppd for its small temperature coefficient,
sets vclamp near 0.9 V at ss_cold} 2660 -590 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cmim.sym} 2640 -400 0 0 {name=CCL model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 2640 -430 0 0 {name=l_CCL_p lab=vclamp}
C {lab_pin.sym} 2640 -370 0 0 {name=l_CCL_m lab=vss}
T {300 fF to vss, keeps the line edges from lifting vclamp through the clamp gates} 2660 -390 0 0 0.12 0.12 {}
C {capa.sym} 3200 -400 0 0 {name=CW30 value=10f m=1}
C {lab_pin.sym} 3200 -430 0 0 {name=l_CW30_p lab=vclamp}
C {lab_pin.sym} 3200 -370 0 0 {name=l_CW30_m lab=vss}
T {route to ophab_clkgen} 3220 -390 0 0 0.12 0.12 {}
C {capa.sym} 3400 -400 0 0 {name=CW31 value=1f m=1}
C {lab_pin.sym} 3400 -430 0 0 {name=l_CW31_p lab=vclp}
C {lab_pin.sym} 3400 -370 0 0 {name=l_CW31_m lab=vss}
C {capa.sym} 3600 -400 0 0 {name=CW32 value=1f m=1}
C {lab_pin.sym} 3600 -430 0 0 {name=l_CW32_p lab=ncl}
C {lab_pin.sym} 3600 -370 0 0 {name=l_CW32_m lab=vss}
