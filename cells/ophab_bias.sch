v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ophab_bias: typed by tools/schgen.py from cells/src/ophab_bias.cir, edit that file} 0 -160 0 0 0.4 0.4 {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=iref}
C {iopin.sym} -400 40 0 0 {name=p1 lab=mode}
C {iopin.sym} -400 80 0 0 {name=p2 lab=pda}
C {iopin.sym} -400 120 0 0 {name=p3 lab=pdab}
C {iopin.sym} -400 160 0 0 {name=p4 lab=vbpt}
C {iopin.sym} -400 200 0 0 {name=p5 lab=vb1}
C {iopin.sym} -400 240 0 0 {name=p6 lab=vbn}
C {iopin.sym} -400 280 0 0 {name=p7 lab=vbnc}
C {iopin.sym} -400 320 0 0 {name=p8 lab=vbpl}
C {iopin.sym} -400 360 0 0 {name=p9 lab=vref1}
C {iopin.sym} -400 400 0 0 {name=p10 lab=vb2}
C {iopin.sym} -400 440 0 0 {name=p11 lab=vcmo}
C {iopin.sym} -400 480 0 0 {name=p12 lab=vcmi}
C {iopin.sym} -400 520 0 0 {name=p13 lab=vb1gate}
C {iopin.sym} -400 560 0 0 {name=p14 lab=vcmisource}
C {iopin.sym} -400 600 0 0 {name=p15 lab=vdd}
C {iopin.sym} -400 640 0 0 {name=p16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MS0 model=sg13_lv_nmos w=2u l=0.13u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 20 -30 0 0 {name=l_MS0_D lab=iref}
C {lab_pin.sym} -20 0 0 0 {name=l_MS0_G lab=pdab}
C {lab_pin.sym} 20 30 0 0 {name=l_MS0_S lab=ng0}
C {lab_pin.sym} 20 0 0 0 {name=l_MS0_B lab=vss}
T {opens iref at power-down, drops under 20 mV at 10 uA} 120 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=MN0 model=sg13_lv_nmos w=4u l=1u ng=4 spiceprefix=X m=1}
C {lab_pin.sym} 720 -30 0 0 {name=l_MN0_D lab=n0}
C {lab_pin.sym} 680 0 0 0 {name=l_MN0_G lab=ng0}
C {lab_pin.sym} 720 30 0 0 {name=l_MN0_S lab=vss}
C {lab_pin.sym} 720 0 0 0 {name=l_MN0_B lab=vss}
T {10 uA, four fingers of the 1 um unit that the mode legs repeat} 820 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MN0C model=sg13_lv_nmos w=3.333u l=0.13u ng=4 spiceprefix=X m=1}
C {lab_pin.sym} 1420 -30 0 0 {name=l_MN0C_D lab=ng0}
C {lab_pin.sym} 1380 0 0 0 {name=l_MN0C_G lab=vbnc}
C {lab_pin.sym} 1420 30 0 0 {name=l_MN0C_S lab=n0}
C {lab_pin.sym} 1420 0 0 0 {name=l_MN0C_B lab=vss}
T {gate on the cascode drain, four fingers of the unit cascode, so MN0 sees the drain voltage of the units} 1520 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MNM1 model=sg13_lv_nmos w=1u l=1u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 2120 -30 0 0 {name=l_MNM1_D lab=mm1}
C {lab_pin.sym} 2080 0 0 0 {name=l_MNM1_G lab=ng0}
C {lab_pin.sym} 2120 30 0 0 {name=l_MNM1_S lab=vss}
C {lab_pin.sym} 2120 0 0 0 {name=l_MNM1_B lab=vss}
T {unit 2.5 uA, the low-power current} 2220 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MNM2 model=sg13_lv_nmos w=1u l=1u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 20 230 0 0 {name=l_MNM2_D lab=mm2}
C {lab_pin.sym} -20 260 0 0 {name=l_MNM2_G lab=ng0}
C {lab_pin.sym} 20 290 0 0 {name=l_MNM2_S lab=vss}
C {lab_pin.sym} 20 260 0 0 {name=l_MNM2_B lab=vss}
T {unit switched in by mode} 120 220 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 260 0 0 {name=MNM3 model=sg13_lv_nmos w=1u l=1u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 720 230 0 0 {name=l_MNM3_D lab=mm3}
C {lab_pin.sym} 680 260 0 0 {name=l_MNM3_G lab=ng0}
C {lab_pin.sym} 720 290 0 0 {name=l_MNM3_S lab=vss}
C {lab_pin.sym} 720 260 0 0 {name=l_MNM3_B lab=vss}
T {unit switched in by mode} 820 220 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 260 0 0 {name=MNM4 model=sg13_lv_nmos w=1u l=1u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 1420 230 0 0 {name=l_MNM4_D lab=mm4}
C {lab_pin.sym} 1380 260 0 0 {name=l_MNM4_G lab=ng0}
C {lab_pin.sym} 1420 290 0 0 {name=l_MNM4_S lab=vss}
C {lab_pin.sym} 1420 260 0 0 {name=l_MNM4_B lab=vss}
T {unit switched in by mode} 1520 220 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 260 0 0 {name=MSM2 model=sg13_lv_nmos w=2u l=0.13u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 2120 230 0 0 {name=l_MSM2_D lab=mc2}
C {lab_pin.sym} 2080 260 0 0 {name=l_MSM2_G lab=mode}
C {lab_pin.sym} 2120 290 0 0 {name=l_MSM2_S lab=mm2}
C {lab_pin.sym} 2120 260 0 0 {name=l_MSM2_B lab=vss}
T {mode switch under its cascode, a few mV drop} 2220 220 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MSM3 model=sg13_lv_nmos w=2u l=0.13u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 20 490 0 0 {name=l_MSM3_D lab=mc3}
C {lab_pin.sym} -20 520 0 0 {name=l_MSM3_G lab=mode}
C {lab_pin.sym} 20 550 0 0 {name=l_MSM3_S lab=mm3}
C {lab_pin.sym} 20 520 0 0 {name=l_MSM3_B lab=vss}
T {mode switch} 120 480 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 520 0 0 {name=MSM4 model=sg13_lv_nmos w=2u l=0.13u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 720 490 0 0 {name=l_MSM4_D lab=mc4}
C {lab_pin.sym} 680 520 0 0 {name=l_MSM4_G lab=mode}
C {lab_pin.sym} 720 550 0 0 {name=l_MSM4_S lab=mm4}
C {lab_pin.sym} 720 520 0 0 {name=l_MSM4_B lab=vss}
T {mode switch} 820 480 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 520 0 0 {name=MNMC1 model=sg13_lv_nmos w=0.833u l=0.13u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 1420 490 0 0 {name=l_MNMC1_D lab=vbp0}
C {lab_pin.sym} 1380 520 0 0 {name=l_MNMC1_G lab=vbnc}
C {lab_pin.sym} 1420 550 0 0 {name=l_MNMC1_S lab=mm1}
C {lab_pin.sym} 1420 520 0 0 {name=l_MNMC1_B lab=vss}
T {one cascode a unit at the density of MN0C, so the unit drains sit at n0 in both modes} 1520 480 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 520 0 0 {name=MNMC2 model=sg13_lv_nmos w=0.833u l=0.13u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 2120 490 0 0 {name=l_MNMC2_D lab=vbp0}
C {lab_pin.sym} 2080 520 0 0 {name=l_MNMC2_G lab=vbnc}
C {lab_pin.sym} 2120 550 0 0 {name=l_MNMC2_S lab=mc2}
C {lab_pin.sym} 2120 520 0 0 {name=l_MNMC2_B lab=vss}
T {unit cascode} 2220 480 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=MNMC3 model=sg13_lv_nmos w=0.833u l=0.13u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 20 750 0 0 {name=l_MNMC3_D lab=vbp0}
C {lab_pin.sym} -20 780 0 0 {name=l_MNMC3_G lab=vbnc}
C {lab_pin.sym} 20 810 0 0 {name=l_MNMC3_S lab=mc3}
C {lab_pin.sym} 20 780 0 0 {name=l_MNMC3_B lab=vss}
T {unit cascode} 120 740 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 780 0 0 {name=MNMC4 model=sg13_lv_nmos w=0.833u l=0.13u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 720 750 0 0 {name=l_MNMC4_D lab=vbp0}
C {lab_pin.sym} 680 780 0 0 {name=l_MNMC4_G lab=vbnc}
C {lab_pin.sym} 720 810 0 0 {name=l_MNMC4_S lab=mc4}
C {lab_pin.sym} 720 780 0 0 {name=l_MNMC4_B lab=vss}
T {unit cascode} 820 740 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 780 0 0 {name=MP0 model=sg13_lv_pmos w=2u l=1u ng=2 spiceprefix=X m=1}
C {lab_pin.sym} 1420 810 0 0 {name=l_MP0_D lab=vbp0}
C {lab_pin.sym} 1380 780 0 0 {name=l_MP0_G lab=vbp0}
C {lab_pin.sym} 1420 750 0 0 {name=l_MP0_S lab=vdd}
C {lab_pin.sym} 1420 780 0 0 {name=l_MP0_B lab=vdd}
T {10 uA fast or 2.5 uA low power sets every line below, reads 1.01 and 1.02 of it at tt, 0.99 and 1.00 at ss_cold (bias_op testbench, fast and low power)} 1520 740 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 780 0 0 {name=MNM5 model=sg13_lv_nmos w=2u l=1u ng=2 spiceprefix=X m=1}
C {lab_pin.sym} 2120 750 0 0 {name=l_MNM5_D lab=vbpf}
C {lab_pin.sym} 2080 780 0 0 {name=l_MNM5_G lab=ng0}
C {lab_pin.sym} 2120 810 0 0 {name=l_MNM5_S lab=vss}
C {lab_pin.sym} 2120 780 0 0 {name=l_MNM5_B lab=vss}
T {5 uA fixed, so the folding node does not fall to 0.1 V in low-power mode; uncascoded because vbnc comes from this leg, so its drain at vbpf gives it 1.20 times its current at tt and 1.16 at ss_cold (bias_op testbench)} 2220 740 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=MPF model=sg13_lv_pmos w=1u l=1u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 20 1070 0 0 {name=l_MPF_D lab=vbpf}
C {lab_pin.sym} -20 1040 0 0 {name=l_MPF_G lab=vbpf}
C {lab_pin.sym} 20 1010 0 0 {name=l_MPF_S lab=vdd}
C {lab_pin.sym} 20 1040 0 0 {name=l_MPF_B lab=vdd}
T {fixed master} 120 1000 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1040 0 0 {name=MPC model=sg13_lv_pmos w=1u l=1u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 720 1070 0 0 {name=l_MPC_D lab=vbnc}
C {lab_pin.sym} 680 1040 0 0 {name=l_MPC_G lab=vbpf}
C {lab_pin.sym} 720 1010 0 0 {name=l_MPC_S lab=vdd}
C {lab_pin.sym} 720 1040 0 0 {name=l_MPC_B lab=vdd}
T {5 uA into the cascode stack in both modes} 820 1000 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1040 0 0 {name=MPA model=sg13_lv_pmos w=1u l=1u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 1420 1070 0 0 {name=l_MPA_D lab=vbn}
C {lab_pin.sym} 1380 1040 0 0 {name=l_MPA_G lab=vbp0}
C {lab_pin.sym} 1420 1010 0 0 {name=l_MPA_S lab=vdd}
C {lab_pin.sym} 1420 1040 0 0 {name=l_MPA_B lab=vdd}
T {5 uA into the sink diode} 1520 1000 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1040 0 0 {name=MPD model=sg13_lv_pmos w=1u l=1u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 2120 1070 0 0 {name=l_MPD_D lab=vb2}
C {lab_pin.sym} 2080 1040 0 0 {name=l_MPD_G lab=vbp0}
C {lab_pin.sym} 2120 1010 0 0 {name=l_MPD_S lab=vdd}
C {lab_pin.sym} 2120 1040 0 0 {name=l_MPD_B lab=vdd}
T {5 uA into the Mc diode} 2220 1000 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=MNB model=sg13_lv_nmos w=2u l=0.5u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 20 1270 0 0 {name=l_MNB_D lab=nb}
C {lab_pin.sym} -20 1300 0 0 {name=l_MNB_G lab=vbn}
C {lab_pin.sym} 20 1330 0 0 {name=l_MNB_S lab=vss}
C {lab_pin.sym} 20 1300 0 0 {name=l_MNB_B lab=vss}
T {gate on the cascode drain, unit of M3 and M4 (12 fingers, 60 uA), reads 1.02 and 1.04 of 5 uA at tt, 0.99 and 1.01 at ss_cold (bias_op testbench, fast and low power)} 120 1260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1300 0 0 {name=MNBC model=sg13_lv_nmos w=1.667u l=0.2u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 720 1270 0 0 {name=l_MNBC_D lab=vbn}
C {lab_pin.sym} 680 1300 0 0 {name=l_MNBC_G lab=vbnc}
C {lab_pin.sym} 720 1330 0 0 {name=l_MNBC_S lab=nb}
C {lab_pin.sym} 720 1300 0 0 {name=l_MNBC_B lab=vss}
T {longer than the M5 replica because its drain sits 0.35 V lower, so nb lands on the folding node and MNB on the drain voltage of M3} 820 1260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1300 0 0 {name=MNC model=sg13_lv_nmos w=1.667u l=0.13u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 1420 1270 0 0 {name=l_MNC_D lab=vbnc}
C {lab_pin.sym} 1380 1300 0 0 {name=l_MNC_G lab=vbnc}
C {lab_pin.sym} 1420 1330 0 0 {name=l_MNC_S lab=mc}
C {lab_pin.sym} 1420 1300 0 0 {name=l_MNC_B lab=vss}
T {replica of M5 at its current density} 1520 1260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1300 0 0 {name=MNC2 model=sg13_lv_nmos w=0.3u l=1u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 2120 1270 0 0 {name=l_MNC2_D lab=mc}
C {lab_pin.sym} 2080 1300 0 0 {name=l_MNC2_G lab=vbnc}
C {lab_pin.sym} 2120 1330 0 0 {name=l_MNC2_S lab=vss}
C {lab_pin.sym} 2120 1300 0 0 {name=l_MNC2_B lab=vss}
T {narrow triode foot that holds the folding node at 0.21 V fast and 0.26 V low power at tt, 0.16 and 0.21 V at ss_cold (bias_op testbench, fast and low power)} 2220 1260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1560 0 0 {name=MND model=sg13_lv_nmos w=1.9u l=0.4u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 20 1530 0 0 {name=l_MND_D lab=vb2}
C {lab_pin.sym} -20 1560 0 0 {name=l_MND_G lab=vb2}
C {lab_pin.sym} 20 1590 0 0 {name=l_MND_S lab=vss}
C {lab_pin.sym} 20 1560 0 0 {name=l_MND_B lab=vss}
T {reference of Mc1 and Mc2 and of CMFB2, Mc1 (10.5 times this diode) draws about I9 - I15 near ctl2 = vb2, and ctl2 - vb2 reads -15 and -28 mV at tt, -6 and -15 mV at ss_cold, -23 and -44 mV at ff_hot (bias_op testbench, fast and low power)} 120 1520 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1560 0 0 {name=MNE model=sg13_lv_nmos w=2u l=0.5u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 720 1530 0 0 {name=l_MNE_D lab=ne}
C {lab_pin.sym} 680 1560 0 0 {name=l_MNE_G lab=vbn}
C {lab_pin.sym} 720 1590 0 0 {name=l_MNE_S lab=vss}
C {lab_pin.sym} 720 1560 0 0 {name=l_MNE_B lab=vss}
T {5 uA from the tail diode, reads 0.99 and 1.04 of it at tt, 0.94 and 0.96 at ss_cold (bias_op testbench, fast and low power)} 820 1520 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1560 0 0 {name=MNEC model=sg13_lv_nmos w=1.667u l=0.13u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 1420 1530 0 0 {name=l_MNEC_D lab=vbpt}
C {lab_pin.sym} 1380 1560 0 0 {name=l_MNEC_G lab=vbnc}
C {lab_pin.sym} 1420 1590 0 0 {name=l_MNEC_S lab=ne}
C {lab_pin.sym} 1420 1560 0 0 {name=l_MNEC_B lab=vss}
T {holds the drain of MNE at that of MNB} 1520 1520 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1560 0 0 {name=MNF model=sg13_lv_nmos w=2u l=0.5u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 2120 1530 0 0 {name=l_MNF_D lab=nf}
C {lab_pin.sym} 2080 1560 0 0 {name=l_MNF_G lab=vbn}
C {lab_pin.sym} 2120 1590 0 0 {name=l_MNF_S lab=vss}
C {lab_pin.sym} 2120 1560 0 0 {name=l_MNF_B lab=vss}
T {5 uA from the load diode, 0.99 and 1.04 at tt, 0.93 and 0.96 at ss_cold} 2220 1520 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1820 0 0 {name=MNFC model=sg13_lv_nmos w=1.667u l=0.13u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 20 1790 0 0 {name=l_MNFC_D lab=vbpl}
C {lab_pin.sym} -20 1820 0 0 {name=l_MNFC_G lab=vbnc}
C {lab_pin.sym} 20 1850 0 0 {name=l_MNFC_S lab=nf}
C {lab_pin.sym} 20 1820 0 0 {name=l_MNFC_B lab=vss}
T {as MNEC} 120 1780 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1820 0 0 {name=MNG model=sg13_lv_nmos w=2u l=0.5u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 720 1790 0 0 {name=l_MNG_D lab=ng}
C {lab_pin.sym} 680 1820 0 0 {name=l_MNG_G lab=vbn}
C {lab_pin.sym} 720 1850 0 0 {name=l_MNG_S lab=vss}
C {lab_pin.sym} 720 1820 0 0 {name=l_MNG_B lab=vss}
T {5 uA from the replica, 0.99 and 1.04 at tt, 0.94 and 0.96 at ss_cold} 820 1780 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1820 0 0 {name=MNGC model=sg13_lv_nmos w=1.667u l=0.13u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 1420 1790 0 0 {name=l_MNGC_D lab=vref1}
C {lab_pin.sym} 1380 1820 0 0 {name=l_MNGC_G lab=vbnc}
C {lab_pin.sym} 1420 1850 0 0 {name=l_MNGC_S lab=ng}
C {lab_pin.sym} 1420 1820 0 0 {name=l_MNGC_B lab=vss}
T {as MNEC} 1520 1780 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1820 0 0 {name=MPT model=sg13_lv_pmos w=2u l=0.5u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 2120 1850 0 0 {name=l_MPT_D lab=vbpt}
C {lab_pin.sym} 2080 1820 0 0 {name=l_MPT_G lab=vbpt}
C {lab_pin.sym} 2120 1790 0 0 {name=l_MPT_S lab=vdd}
C {lab_pin.sym} 2120 1820 0 0 {name=l_MPT_B lab=vdd}
T {unit of the tail (MT1 8 fingers, MT2 4 units)} 2220 1780 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2080 0 0 {name=MPL model=sg13_lv_pmos w=4u l=2u ng=2 spiceprefix=X m=1}
C {lab_pin.sym} 20 2110 0 0 {name=l_MPL_D lab=vbpl}
C {lab_pin.sym} -20 2080 0 0 {name=l_MPL_G lab=vbpl}
C {lab_pin.sym} 20 2050 0 0 {name=l_MPL_S lab=vdd}
C {lab_pin.sym} 20 2080 0 0 {name=l_MPL_B lab=vdd}
T {unit of M7 and M8 (2 um fingers, 6 units, 30 uA)} 120 2040 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 2080 0 0 {name=MPR model=sg13_lv_pmos w=2u l=0.3u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 720 2110 0 0 {name=l_MPR_D lab=vref1}
C {lab_pin.sym} 680 2080 0 0 {name=l_MPR_G lab=vref1}
C {lab_pin.sym} 720 2050 0 0 {name=l_MPR_S lab=vdd}
C {lab_pin.sym} 720 2080 0 0 {name=l_MPR_B lab=vdd}
T {replica of M9 at a thirtieth, drawn as one of its 2 um fingers, its Vsg sets the o1 level} 820 2040 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2080 0 0 {name=MRT1 model=sg13_lv_pmos w=2u l=0.5u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 1420 2110 0 0 {name=l_MRT1_D lab=rt}
C {lab_pin.sym} 1380 2080 0 0 {name=l_MRT1_G lab=vbpt}
C {lab_pin.sym} 1420 2050 0 0 {name=l_MRT1_S lab=vdd}
C {lab_pin.sym} 1420 2080 0 0 {name=l_MRT1_B lab=vdd}
T {an eighth of MT1, the replica carries half a tail} 1520 2040 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2080 0 0 {name=MRT2 model=sg13_lv_pmos w=0.8u l=0.5u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 2120 2110 0 0 {name=l_MRT2_D lab=rt}
C {lab_pin.sym} 2080 2080 0 0 {name=l_MRT2_G lab=vb1gate}
C {lab_pin.sym} 2120 2050 0 0 {name=l_MRT2_S lab=vdd}
C {lab_pin.sym} 2120 2080 0 0 {name=l_MRT2_B lab=vdd}
T {a tenth of MT2, its gate is the servoed vb1 (tied at the top level, and opened by the bias_loops testbench); ctl1 - vb1 reads 4 to 11 mV at the four corners in both modes (bias_op testbench, fast and low power)} 2220 2040 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2340 0 0 {name=MRI model=sg13_lv_pmos w=12u l=0.2u ng=2 spiceprefix=X m=1}
C {lab_pin.sym} 20 2370 0 0 {name=l_MRI_D lab=rf}
C {lab_pin.sym} -20 2340 0 0 {name=l_MRI_G lab=vss}
C {lab_pin.sym} 20 2310 0 0 {name=l_MRI_S lab=rt}
C {lab_pin.sym} 20 2340 0 0 {name=l_MRI_B lab=vdd}
T {a quarter of M1 with its gate at vss, 0.22 V under the gates of the pair at vcmi at tt, which the sizes of MRT2 and MRS take up; body on vdd as M1} 120 2300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2340 0 0 {name=MRS model=sg13_lv_nmos w=6.1u l=0.5u ng=3 spiceprefix=X m=1}
C {lab_pin.sym} 720 2310 0 0 {name=l_MRS_D lab=rf}
C {lab_pin.sym} 680 2340 0 0 {name=l_MRS_G lab=vbn}
C {lab_pin.sym} 720 2370 0 0 {name=l_MRS_S lab=vss}
C {lab_pin.sym} 720 2340 0 0 {name=l_MRS_B lab=vss}
T {a quarter of M3, 2% wide to centre ctl1 - vb1 over the corners} 820 2300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2340 0 0 {name=MRC model=sg13_lv_nmos w=2.5u l=0.13u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 1420 2310 0 0 {name=l_MRC_D lab=vb1}
C {lab_pin.sym} 1380 2340 0 0 {name=l_MRC_G lab=vbnc}
C {lab_pin.sym} 1420 2370 0 0 {name=l_MRC_S lab=rf}
C {lab_pin.sym} 1420 2340 0 0 {name=l_MRC_B lab=vss}
T {a quarter of M5} 1520 2300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2340 0 0 {name=MRL model=sg13_lv_pmos w=6u l=2u ng=3 spiceprefix=X m=1}
C {lab_pin.sym} 2120 2370 0 0 {name=l_MRL_D lab=vb1}
C {lab_pin.sym} 2080 2340 0 0 {name=l_MRL_G lab=vbpl}
C {lab_pin.sym} 2120 2310 0 0 {name=l_MRL_S lab=vdd}
C {lab_pin.sym} 2120 2340 0 0 {name=l_MRL_B lab=vdd}
T {a quarter of M7, its drain is the replica o1} 2220 2300 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 2600 0 0 {name=CR1 model=cap_cmim w=18.3u l=18.3u spiceprefix=X m=1}
C {lab_pin.sym} 0 2570 0 0 {name=l_CR1_c0 lab=vb1}
C {lab_pin.sym} 0 2630 0 0 {name=l_CR1_c1 lab=vss}
T {0.5 pF, dominant pole of the replica loop, which crosses over at 4.0 MHz fast and 1.8 MHz low power at tt with 99 and 96 deg of margin (bias_loops testbench), and a reservoir for the CMFB1 refresh} 120 2560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 2600 0 0 {name=MPG model=sg13_lv_pmos w=0.5u l=1u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 720 2630 0 0 {name=l_MPG_D lab=vgf}
C {lab_pin.sym} 680 2600 0 0 {name=l_MPG_G lab=vbpf}
C {lab_pin.sym} 720 2570 0 0 {name=l_MPG_S lab=vdd}
C {lab_pin.sym} 720 2600 0 0 {name=l_MPG_B lab=vdd}
T {2.5 uA from the fixed master} 820 2560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2600 0 0 {name=MNG2 model=sg13_lv_nmos w=2u l=0.5u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 1420 2570 0 0 {name=l_MNG2_D lab=vgf}
C {lab_pin.sym} 1380 2600 0 0 {name=l_MNG2_G lab=vgf}
C {lab_pin.sym} 1420 2630 0 0 {name=l_MNG2_S lab=vrc}
C {lab_pin.sym} 1420 2600 0 0 {name=l_MNG2_B lab=vss}
T {replica of the follower at its current density} 1520 2560 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 2100 2600 0 0 {name=RCM model=rppd body=vss w=0.5u l=115u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 2570 0 0 {name=l_RCM_P lab=vrc}
C {lab_pin.sym} 2100 2630 0 0 {name=l_RCM_M lab=vss}
T {60 kohm, sets vcmi at 0.22 V at tt and 0.21 V at ss_cold (bias_op testbench)} 2220 2560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2860 0 0 {name=MNFL model=sg13_lv_nmos w=2u l=0.5u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 20 2830 0 0 {name=l_MNFL_D lab=vdd}
C {lab_pin.sym} -20 2860 0 0 {name=l_MNFL_G lab=vgf}
C {lab_pin.sym} 20 2890 0 0 {name=l_MNFL_S lab=vcmisource}
C {lab_pin.sym} 20 2860 0 0 {name=l_MNFL_B lab=vss}
T {follower, sources the summing-node charge each p1, its source tied to vcmi at the top level} 120 2820 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2860 0 0 {name=MNSK model=sg13_lv_nmos w=1u l=1u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 720 2830 0 0 {name=l_MNSK_D lab=vcmi}
C {lab_pin.sym} 680 2860 0 0 {name=l_MNSK_G lab=ng0}
C {lab_pin.sym} 720 2890 0 0 {name=l_MNSK_S lab=vss}
C {lab_pin.sym} 720 2860 0 0 {name=l_MNSK_B lab=vss}
T {2.5 uA bias of the follower, off asleep with ng0} 820 2820 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1400 2860 0 0 {name=CCM model=cap_cmim w=25.8u l=25.8u spiceprefix=X m=1}
C {lab_pin.sym} 1400 2830 0 0 {name=l_CCM_c0 lab=vcmi}
C {lab_pin.sym} 1400 2890 0 0 {name=l_CCM_c1 lab=vss}
T {1 pF reservoir for the 0.2 pC that the summing nodes take in each p1. With the network on vcmi the follower crosses over at 2.4 MHz at tt (bias_loops testbench), a time constant near 65 ns, so vcmi recovers over a few phases and not within one p1} 1520 2820 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2860 0 0 {name=MQ10 model=sg13_lv_nmos w=1u l=0.13u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 2120 2830 0 0 {name=l_MQ10_D lab=vgf}
C {lab_pin.sym} 2080 2860 0 0 {name=l_MQ10_G lab=pda}
C {lab_pin.sym} 2120 2890 0 0 {name=l_MQ10_S lab=vss}
C {lab_pin.sym} 2120 2860 0 0 {name=l_MQ10_B lab=vss}
T {follower gate to vss asleep} 2220 2820 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3120 0 0 {name=MPV model=sg13_lv_pmos w=2u l=0.13u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 20 3150 0 0 {name=l_MPV_D lab=vtop}
C {lab_pin.sym} -20 3120 0 0 {name=l_MPV_G lab=pda}
C {lab_pin.sym} 20 3090 0 0 {name=l_MPV_S lab=vdd}
C {lab_pin.sym} 20 3120 0 0 {name=l_MPV_B lab=vdd}
T {divider opens at power-down} 120 3080 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 700 3120 0 0 {name=RV1 model=rppd body=vss w=0.5u l=115u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 700 3090 0 0 {name=l_RV1_P lab=vtop}
C {lab_pin.sym} 700 3150 0 0 {name=l_RV1_M lab=vcmo}
T {60 kohm, 10 uA through the divider} 820 3080 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1400 3120 0 0 {name=RV2 model=rppd body=vss w=0.5u l=115u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 3090 0 0 {name=l_RV2_P lab=vcmo}
C {lab_pin.sym} 1400 3150 0 0 {name=l_RV2_M lab=vbot}
T {matched to RV1 so vcmo = vdd/2} 1520 3080 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 3120 0 0 {name=MNV model=sg13_lv_nmos w=2u l=0.13u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 2120 3090 0 0 {name=l_MNV_D lab=vbot}
C {lab_pin.sym} 2080 3120 0 0 {name=l_MNV_G lab=pdab}
C {lab_pin.sym} 2120 3150 0 0 {name=l_MNV_S lab=vss}
C {lab_pin.sym} 2120 3120 0 0 {name=l_MNV_B lab=vss}
T {divider opens at power-down} 2220 3080 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3380 0 0 {name=MQ0 model=sg13_lv_nmos w=1u l=0.13u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 20 3350 0 0 {name=l_MQ0_D lab=ng0}
C {lab_pin.sym} -20 3380 0 0 {name=l_MQ0_G lab=pda}
C {lab_pin.sym} 20 3410 0 0 {name=l_MQ0_S lab=vss}
C {lab_pin.sym} 20 3380 0 0 {name=l_MQ0_B lab=vss}
T {NMOS lines to vss asleep} 120 3340 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 3380 0 0 {name=MQ1 model=sg13_lv_nmos w=1u l=0.13u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 720 3350 0 0 {name=l_MQ1_D lab=vbn}
C {lab_pin.sym} 680 3380 0 0 {name=l_MQ1_G lab=pda}
C {lab_pin.sym} 720 3410 0 0 {name=l_MQ1_S lab=vss}
C {lab_pin.sym} 720 3380 0 0 {name=l_MQ1_B lab=vss}
T {off rail} 820 3340 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 3380 0 0 {name=MQ2 model=sg13_lv_nmos w=1u l=0.13u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 1420 3350 0 0 {name=l_MQ2_D lab=vbnc}
C {lab_pin.sym} 1380 3380 0 0 {name=l_MQ2_G lab=pda}
C {lab_pin.sym} 1420 3410 0 0 {name=l_MQ2_S lab=vss}
C {lab_pin.sym} 1420 3380 0 0 {name=l_MQ2_B lab=vss}
T {off rail} 1520 3340 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 3380 0 0 {name=MQ3 model=sg13_lv_nmos w=1u l=0.13u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 2120 3350 0 0 {name=l_MQ3_D lab=vb2}
C {lab_pin.sym} 2080 3380 0 0 {name=l_MQ3_G lab=pda}
C {lab_pin.sym} 2120 3410 0 0 {name=l_MQ3_S lab=vss}
C {lab_pin.sym} 2120 3380 0 0 {name=l_MQ3_B lab=vss}
T {off rail} 2220 3340 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3640 0 0 {name=MQ4 model=sg13_lv_pmos w=1u l=0.13u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 20 3670 0 0 {name=l_MQ4_D lab=vbp0}
C {lab_pin.sym} -20 3640 0 0 {name=l_MQ4_G lab=pdab}
C {lab_pin.sym} 20 3610 0 0 {name=l_MQ4_S lab=vdd}
C {lab_pin.sym} 20 3640 0 0 {name=l_MQ4_B lab=vdd}
T {PMOS lines to vdd asleep} 120 3600 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 3640 0 0 {name=MQ5 model=sg13_lv_pmos w=1u l=0.13u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 720 3670 0 0 {name=l_MQ5_D lab=vbpt}
C {lab_pin.sym} 680 3640 0 0 {name=l_MQ5_G lab=pdab}
C {lab_pin.sym} 720 3610 0 0 {name=l_MQ5_S lab=vdd}
C {lab_pin.sym} 720 3640 0 0 {name=l_MQ5_B lab=vdd}
T {off rail} 820 3600 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 3640 0 0 {name=MQ6 model=sg13_lv_pmos w=1u l=0.13u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 1420 3670 0 0 {name=l_MQ6_D lab=vbpl}
C {lab_pin.sym} 1380 3640 0 0 {name=l_MQ6_G lab=pdab}
C {lab_pin.sym} 1420 3610 0 0 {name=l_MQ6_S lab=vdd}
C {lab_pin.sym} 1420 3640 0 0 {name=l_MQ6_B lab=vdd}
T {off rail} 1520 3600 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 3640 0 0 {name=MQ7 model=sg13_lv_pmos w=1u l=0.13u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 2120 3670 0 0 {name=l_MQ7_D lab=vref1}
C {lab_pin.sym} 2080 3640 0 0 {name=l_MQ7_G lab=pdab}
C {lab_pin.sym} 2120 3610 0 0 {name=l_MQ7_S lab=vdd}
C {lab_pin.sym} 2120 3640 0 0 {name=l_MQ7_B lab=vdd}
T {off rail} 2220 3600 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3900 0 0 {name=MQ8 model=sg13_lv_pmos w=1u l=0.13u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 20 3930 0 0 {name=l_MQ8_D lab=vbpf}
C {lab_pin.sym} -20 3900 0 0 {name=l_MQ8_G lab=pdab}
C {lab_pin.sym} 20 3870 0 0 {name=l_MQ8_S lab=vdd}
C {lab_pin.sym} 20 3900 0 0 {name=l_MQ8_B lab=vdd}
T {off rail} 120 3860 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 3900 0 0 {name=MQ9 model=sg13_lv_pmos w=1u l=0.13u ng=1 spiceprefix=X m=1}
C {lab_pin.sym} 720 3930 0 0 {name=l_MQ9_D lab=vb1}
C {lab_pin.sym} 680 3900 0 0 {name=l_MQ9_G lab=pdab}
C {lab_pin.sym} 720 3870 0 0 {name=l_MQ9_S lab=vdd}
C {lab_pin.sym} 720 3900 0 0 {name=l_MQ9_B lab=vdd}
T {replica o1 to vdd asleep, so MRT2 is off} 820 3860 0 0 0.25 0.25 {}
C {capa.sym} 1400 3900 0 0 {name=CW1 value=3f m=1}
C {lab_pin.sym} 1400 3870 0 0 {name=l_CW1_p lab=ng0}
C {lab_pin.sym} 1400 3930 0 0 {name=l_CW1_m lab=vss}
T {mirror gate route} 1520 3860 0 0 0.25 0.25 {}
C {capa.sym} 2100 3900 0 0 {name=CW2 value=3f m=1}
C {lab_pin.sym} 2100 3870 0 0 {name=l_CW2_p lab=vbp0}
C {lab_pin.sym} 2100 3930 0 0 {name=l_CW2_m lab=vss}
T {master gate route} 2220 3860 0 0 0.25 0.25 {}
C {capa.sym} 0 4160 0 0 {name=CW10 value=2f m=1}
C {lab_pin.sym} 0 4130 0 0 {name=l_CW10_p lab=vbpf}
C {lab_pin.sym} 0 4190 0 0 {name=l_CW10_m lab=vss}
T {fixed master gate route} 120 4120 0 0 0.25 0.25 {}
C {capa.sym} 700 4160 0 0 {name=CW3 value=15f m=1}
C {lab_pin.sym} 700 4130 0 0 {name=l_CW3_p lab=vbn}
C {lab_pin.sym} 700 4190 0 0 {name=l_CW3_m lab=vss}
T {long route to the OTA sinks} 820 4120 0 0 0.25 0.25 {}
C {capa.sym} 1400 4160 0 0 {name=CW4 value=15f m=1}
C {lab_pin.sym} 1400 4130 0 0 {name=l_CW4_p lab=vbnc}
C {lab_pin.sym} 1400 4190 0 0 {name=l_CW4_m lab=vss}
T {long route to the OTA cascodes} 1520 4120 0 0 0.25 0.25 {}
C {capa.sym} 2100 4160 0 0 {name=CW5 value=15f m=1}
C {lab_pin.sym} 2100 4130 0 0 {name=l_CW5_p lab=vbpt}
C {lab_pin.sym} 2100 4190 0 0 {name=l_CW5_m lab=vss}
T {long route to the OTA tail} 2220 4120 0 0 0.25 0.25 {}
C {capa.sym} 0 4420 0 0 {name=CW11 value=10f m=1}
C {lab_pin.sym} 0 4390 0 0 {name=l_CW11_p lab=vb1}
C {lab_pin.sym} 0 4450 0 0 {name=l_CW11_m lab=vss}
T {route to CMFB1} 120 4380 0 0 0.25 0.25 {}
C {capa.sym} 700 4420 0 0 {name=CW6 value=15f m=1}
C {lab_pin.sym} 700 4390 0 0 {name=l_CW6_p lab=vbpl}
C {lab_pin.sym} 700 4450 0 0 {name=l_CW6_m lab=vss}
T {long route to the OTA loads} 820 4380 0 0 0.25 0.25 {}
C {capa.sym} 1400 4420 0 0 {name=CW7 value=10f m=1}
C {lab_pin.sym} 1400 4390 0 0 {name=l_CW7_p lab=vref1}
C {lab_pin.sym} 1400 4450 0 0 {name=l_CW7_m lab=vss}
T {route to CMFB1} 1520 4380 0 0 0.25 0.25 {}
C {capa.sym} 2100 4420 0 0 {name=CW8 value=10f m=1}
C {lab_pin.sym} 2100 4390 0 0 {name=l_CW8_p lab=vb2}
C {lab_pin.sym} 2100 4450 0 0 {name=l_CW8_m lab=vss}
T {route to CMFB2} 2220 4380 0 0 0.25 0.25 {}
C {capa.sym} 0 4680 0 0 {name=CW9 value=10f m=1}
C {lab_pin.sym} 0 4650 0 0 {name=l_CW9_p lab=vcmo}
C {lab_pin.sym} 0 4710 0 0 {name=l_CW9_m lab=vss}
T {route to CMFB2} 120 4640 0 0 0.25 0.25 {}
C {capa.sym} 700 4680 0 0 {name=CW12 value=10f m=1}
C {lab_pin.sym} 700 4650 0 0 {name=l_CW12_p lab=vcmi}
C {lab_pin.sym} 700 4710 0 0 {name=l_CW12_m lab=vss}
T {route to the vcmi switches} 820 4640 0 0 0.25 0.25 {}
