v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Clock and power-down logic} -3300 -1160 0 0 0.5 0.5 {}
T {Power-down inverter} -2960 -980 0 0 0.25 0.25 {}
T {Phase release latches} -2900 -790 0 0 0.25 0.25 {}
T {Each phase passes again only from its first rising edge after release,
so a release inside a phase never makes a short pulse.} -2900 -755 0 0 0.15 0.15 {}
T {Non-overlap generator} -1980 -790 0 0 0.25 0.25 {}
T {Falling-edge delay of p1d} -900 -790 0 0 0.25 0.25 {}
T {Refresh hold counter} -2900 60 0 0 0.25 0.25 {}
T {CMFB switch drivers, break before make} -1180 40 0 0 0.25 0.25 {}
T {Mode synchroniser, loaded from the pin while asleep} -2900 500 0 0 0.25 0.25 {}
T {Bias release after the switches settle} -1180 540 0 0 0.25 0.25 {}
T {Estimated wire loads} -3000 990 0 0 0.25 0.25 {}
C {iopin.sym} -3300 -1000 0 0 {name=p0 lab=p1}
C {iopin.sym} -3300 -960 0 0 {name=p1 lab=p2}
C {iopin.sym} -3300 -920 0 0 {name=p2 lab=mode}
C {iopin.sym} -3300 -880 0 0 {name=p3 lab=pd}
C {iopin.sym} 900 -1000 0 1 {name=p4 lab=p1e}
C {iopin.sym} 900 -960 0 1 {name=p5 lab=p1eb}
C {iopin.sym} 900 -920 0 1 {name=p6 lab=p1d}
C {iopin.sym} 900 -880 0 1 {name=p7 lab=p1db}
C {iopin.sym} 900 -840 0 1 {name=p8 lab=p2d}
C {iopin.sym} 900 -800 0 1 {name=p9 lab=p2db}
C {iopin.sym} 900 -760 0 1 {name=p10 lab=cmr}
C {iopin.sym} 900 -720 0 1 {name=p11 lab=cmrb}
C {iopin.sym} 900 -680 0 1 {name=p12 lab=cmx}
C {iopin.sym} 900 -640 0 1 {name=p13 lab=cmxb}
C {iopin.sym} 900 -600 0 1 {name=p14 lab=modeq}
C {iopin.sym} 900 -560 0 1 {name=p15 lab=modeqb}
C {iopin.sym} 900 -520 0 1 {name=p16 lab=pda}
C {iopin.sym} 900 -480 0 1 {name=p17 lab=pdab}
C {iopin.sym} 900 -440 0 1 {name=p20 lab=cmrh}
C {iopin.sym} 900 -400 0 1 {name=p21 lab=cmxh}
C {iopin.sym} -3300 -840 0 0 {name=p18 lab=vdd}
C {iopin.sym} -3300 -800 0 0 {name=p19 lab=vss}
C {iopin.sym} -3300 -760 0 0 {name=p22 lab=vclamp}
C {sg13g2_stdcells/sg13g2_inv_2.sym} -2850 -900 0 0 {name=XPDB VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -2890 -900 0 0 {name=l_XPDB_A lab=pd}
C {lab_pin.sym} -2810 -900 0 1 {name=l_XPDB_Y lab=pdb}
T {drives the hold and mode gates, the bias delay and its NOR} -2890 -865 0 0 0.12 0.12 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} -2800 -600 0 0 {name=XS1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -2860 -620 0 0 {name=l_XS1_A lab=p1}
C {lab_pin.sym} -2860 -580 0 0 {name=l_XS1_B lab=pd}
T {pd blocks p1 here while asleep} -2860 -550 0 0 0.12 0.12 {}
N -2740 -600 -2650 -600 {lab=p1set}
N -2650 -600 -2650 -620 {lab=p1set}
N -2650 -620 -2560 -620 {lab=p1set}
C {lab_wire.sym} -2680 -600 0 0 {name=l_p1set lab=p1set}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} -2500 -600 0 0 {name=XL1B VDD=vdd VSS=vss prefix=sg13g2_}
T {set once p1 is low after release} -2560 -665 0 0 0.12 0.12 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} -2500 -450 0 0 {name=XL1A VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -2560 -470 0 0 {name=l_XL1A_A lab=pd}
T {cleared by pd} -2560 -400 0 0 0.12 0.12 {}
N -2440 -600 -2400 -600 {lab=p1enb}
N -2400 -600 -2400 -520 {lab=p1enb}
N -2400 -520 -2600 -520 {lab=p1enb}
N -2600 -520 -2600 -430 {lab=p1enb}
N -2600 -430 -2560 -430 {lab=p1enb}
C {lab_wire.sym} -2430 -520 0 0 {name=l_p1enb lab=p1enb}
N -2440 -450 -2380 -450 {lab=p1en}
N -2380 -450 -2380 -540 {lab=p1en}
N -2380 -540 -2620 -540 {lab=p1en}
N -2620 -540 -2620 -580 {lab=p1en}
N -2620 -580 -2560 -580 {lab=p1en}
C {lab_wire.sym} -2390 -450 0 0 {name=l_p1en lab=p1en}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} -2800 -200 0 0 {name=XS2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -2860 -220 0 0 {name=l_XS2_A lab=p2}
C {lab_pin.sym} -2860 -180 0 0 {name=l_XS2_B lab=pd}
T {pd blocks p2 here while asleep} -2860 -150 0 0 0.12 0.12 {}
N -2740 -200 -2650 -200 {lab=p2set}
N -2650 -200 -2650 -220 {lab=p2set}
N -2650 -220 -2560 -220 {lab=p2set}
C {lab_wire.sym} -2680 -200 0 0 {name=l_p2set lab=p2set}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} -2500 -200 0 0 {name=XL2B VDD=vdd VSS=vss prefix=sg13g2_}
T {set once p2 is low after release} -2560 -265 0 0 0.12 0.12 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} -2500 -50 0 0 {name=XL2A VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -2560 -70 0 0 {name=l_XL2A_A lab=pd}
T {cleared by pd} -2560 0 0 0 0.12 0.12 {}
N -2440 -200 -2400 -200 {lab=p2enb}
N -2400 -200 -2400 -120 {lab=p2enb}
N -2400 -120 -2600 -120 {lab=p2enb}
N -2600 -120 -2600 -30 {lab=p2enb}
N -2600 -30 -2560 -30 {lab=p2enb}
C {lab_wire.sym} -2430 -120 0 0 {name=l_p2enb lab=p2enb}
N -2440 -50 -2380 -50 {lab=p2en}
N -2380 -50 -2380 -140 {lab=p2en}
N -2380 -140 -2620 -140 {lab=p2en}
N -2620 -140 -2620 -180 {lab=p2en}
N -2620 -180 -2560 -180 {lab=p2en}
C {lab_wire.sym} -2390 -50 0 0 {name=l_p2en lab=p2en}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} -1900 -600 0 0 {name=XG1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -1960 -640 0 0 {name=l_XG1_A lab=p1en}
C {lab_pin.sym} -1960 -600 0 0 {name=l_XG1_B lab=p2db}
C {lab_pin.sym} -1960 -560 0 0 {name=l_XG1_C lab=p1}
T {p1 on the bottom device so the stack
stays discharged while asleep} -1960 -520 0 0 0.12 0.12 {}
N -1840 -600 -1780 -600 {lab=p1gb}
N -1780 -600 -1740 -600 {lab=p1gb}
N -1780 -600 -1780 -700 {lab=p1gb}
N -1780 -700 -1540 -700 {lab=p1gb}
C {lab_wire.sym} -1680 -700 0 0 {name=l_p1gb lab=p1gb}
C {sg13g2_stdcells/sg13g2_inv_2.sym} -1700 -600 0 0 {name=XG1I VDD=vdd VSS=vss prefix=sg13g2_}
T {five gates and three pass devices} -1740 -570 0 0 0.12 0.12 {}
N -1660 -600 -1540 -600 {lab=p1g}
C {lab_wire.sym} -1570 -600 0 0 {name=l_p1g lab=p1g}
C {sg13g2_stdcells/sg13g2_inv_4.sym} -1500 -700 0 0 {name=XE1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -1460 -700 0 1 {name=l_XE1_Y lab=p1e}
T {50 fF switch load} -1380 -705 0 0 0.12 0.12 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} -1500 -600 0 0 {name=XE2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -1460 -600 0 1 {name=l_XE2_Y lab=p1eb}
T {same drive as p1e} -1380 -605 0 0 0.12 0.12 {}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} -1900 -200 0 0 {name=XG2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -1960 -240 0 0 {name=l_XG2_A lab=p2en}
C {lab_pin.sym} -1960 -200 0 0 {name=l_XG2_B lab=p1db}
C {lab_pin.sym} -1960 -160 0 0 {name=l_XG2_C lab=p2}
T {waits for p1db, so p2d never overlaps p1d} -1960 -120 0 0 0.12 0.12 {}
N -1840 -200 -1780 -200 {lab=p2gb}
N -1780 -200 -1740 -200 {lab=p2gb}
N -1780 -200 -1780 -300 {lab=p2gb}
N -1780 -300 -1540 -300 {lab=p2gb}
C {lab_wire.sym} -1680 -300 0 0 {name=l_p2gb lab=p2gb}
C {sg13g2_stdcells/sg13g2_inv_2.sym} -1700 -200 0 0 {name=XG2I VDD=vdd VSS=vss prefix=sg13g2_}
T {drives p2db, the cmx gate and three pass devices} -1740 -170 0 0 0.12 0.12 {}
N -1660 -200 -1540 -200 {lab=p2g}
C {lab_wire.sym} -1570 -200 0 0 {name=l_p2g lab=p2g}
C {sg13g2_stdcells/sg13g2_inv_4.sym} -1500 -300 0 0 {name=XP2A VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -1460 -300 0 1 {name=l_XP2A_Y lab=p2d}
T {50 fF switch load} -1380 -305 0 0 0.12 0.12 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} -1500 -200 0 0 {name=XP2B VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -1460 -200 0 1 {name=l_XP2B_Y lab=p2db}
T {same drive as p2d} -1380 -205 0 0 0.12 0.12 {}
C {lab_pin.sym} -880 -620 0 0 {name=l_XD1_A lab=p1g}
N -880 -620 -660 -620 {lab=p1g}
N -880 -620 -880 -500 {lab=p1g}
N -880 -500 -840 -500 {lab=p1g}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} -800 -500 0 0 {name=XDLY VDD=vdd VSS=vss prefix=sg13g2_}
T {longest kit delay cell, keeps the p1e to p1d
lag near 0.5 ns at ff_hot} -880 -460 0 0 0.12 0.12 {}
N -760 -500 -700 -500 {lab=p1late}
N -700 -500 -700 -580 {lab=p1late}
N -700 -580 -660 -580 {lab=p1late}
C {lab_wire.sym} -703 -500 0 0 {name=l_p1late lab=p1late}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} -600 -600 0 0 {name=XD1 VDD=vdd VSS=vss prefix=sg13g2_}
T {rises with p1g, falls with p1late} -660 -675 0 0 0.12 0.12 {}
N -540 -600 -500 -600 {lab=p1dn}
N -500 -600 -440 -600 {lab=p1dn}
N -500 -600 -500 -450 {lab=p1dn}
N -500 -450 -440 -450 {lab=p1dn}
C {lab_wire.sym} -450 -600 0 0 {name=l_p1dn lab=p1dn}
C {sg13g2_stdcells/sg13g2_inv_4.sym} -400 -600 0 0 {name=XD2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -360 -600 0 1 {name=l_XD2_Y lab=p1d}
T {50 fF switch load} -290 -605 0 0 0.12 0.12 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -400 -450 0 0 {name=XD1I VDD=vdd VSS=vss prefix=sg13g2_}
T {drives p1db only} -440 -415 0 0 0.12 0.12 {}
N -360 -450 -240 -450 {lab=p1dp}
C {lab_wire.sym} -270 -450 0 0 {name=l_p1dp lab=p1dp}
C {sg13g2_stdcells/sg13g2_inv_4.sym} -200 -450 0 0 {name=XD3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -160 -450 0 1 {name=l_XD3_Y lab=p1db}
T {same drive as p1d} -240 -415 0 0 0.12 0.12 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -1700 -60 0 0 {name=XCK VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -1740 -60 0 0 {name=l_XCK_A lab=p1g}
C {lab_pin.sym} -1660 -60 0 1 {name=l_XCK_Y lab=clkcount}
T {inverted p1 for the pass gates} -1740 -25 0 0 0.12 0.12 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} -1100 150 0 0 {name=XR1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -1160 130 0 0 {name=l_XR1_A lab=cmxb}
C {lab_pin.sym} -1160 170 0 0 {name=l_XR1_B lab=p1g}
T {cmr waits for cmx to open, which the hold
keeps closed until its count is out} -1160 205 0 0 0.12 0.12 {}
N -1040 150 -940 150 {lab=cmrn}
C {lab_wire.sym} -970 150 0 0 {name=l_cmrn lab=cmrn}
C {sg13g2_stdcells/sg13g2_inv_2.sym} -900 150 0 0 {name=XR2 VDD=vdd VSS=vss prefix=sg13g2_}
T {20 fF load} -940 185 0 0 0.12 0.12 {}
N -860 150 -740 150 {lab=cmr}
C {lab_wire.sym} -770 150 0 0 {name=l_cmr lab=cmr}
C {sg13g2_stdcells/sg13g2_inv_2.sym} -700 150 0 0 {name=XR3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -660 150 0 1 {name=l_XR3_Y lab=cmrb}
T {20 fF load} -740 185 0 0 0.12 0.12 {}
C {sg13g2_stdcells/sg13g2_nor3_1.sym} -1100 350 0 0 {name=XX1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -1160 310 0 0 {name=l_XX1_A lab=p2g}
C {lab_pin.sym} -1160 350 0 0 {name=l_XX1_B lab=hold6}
C {lab_pin.sym} -1160 390 0 0 {name=l_XX1_C lab=pd}
T {pd holds cmx high before p2g falls at entry} -1160 425 0 0 0.12 0.12 {}
N -1040 350 -940 350 {lab=cmxoff}
C {lab_wire.sym} -970 350 0 0 {name=l_cmxoff lab=cmxoff}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} -880 370 0 0 {name=XX2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -940 390 0 0 {name=l_XX2_B lab=cmrh}
T {cmx waits for the boosted cmrh to open} -940 425 0 0 0.12 0.12 {}
N -820 370 -720 370 {lab=cmxon}
C {lab_wire.sym} -750 370 0 0 {name=l_cmxon lab=cmxon}
C {sg13g2_stdcells/sg13g2_inv_2.sym} -680 370 0 0 {name=XX3 VDD=vdd VSS=vss prefix=sg13g2_}
T {20 fF load} -720 405 0 0 0.12 0.12 {}
N -640 370 -520 370 {lab=cmxb}
C {lab_wire.sym} -550 370 0 0 {name=l_cmxb lab=cmxb}
C {sg13g2_stdcells/sg13g2_inv_2.sym} -480 370 0 0 {name=XX4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -440 370 0 1 {name=l_XX4_Y lab=cmx}
T {20 fF load} -520 405 0 0 0.12 0.12 {}
C {capa.sym} -3000 1100 0 0 {name=CW1 value=3f m=1}
C {lab_pin.sym} -3000 1070 0 0 {name=l_CW1_p lab=pdb}
C {lab_pin.sym} -3000 1130 0 0 {name=l_CW1_m lab=vss}
T {runs across the cell} -3000 1150 0 0 0.12 0.12 {}
C {capa.sym} -2720 1100 0 0 {name=CW2 value=1f m=1}
C {lab_pin.sym} -2720 1070 0 0 {name=l_CW2_p lab=p1set}
C {lab_pin.sym} -2720 1130 0 0 {name=l_CW2_m lab=vss}
C {capa.sym} -2440 1100 0 0 {name=CW3 value=1f m=1}
C {lab_pin.sym} -2440 1070 0 0 {name=l_CW3_p lab=p1en}
C {lab_pin.sym} -2440 1130 0 0 {name=l_CW3_m lab=vss}
C {capa.sym} -2160 1100 0 0 {name=CW4 value=1f m=1}
C {lab_pin.sym} -2160 1070 0 0 {name=l_CW4_p lab=p1enb}
C {lab_pin.sym} -2160 1130 0 0 {name=l_CW4_m lab=vss}
C {capa.sym} -1880 1100 0 0 {name=CW5 value=1f m=1}
C {lab_pin.sym} -1880 1070 0 0 {name=l_CW5_p lab=p2set}
C {lab_pin.sym} -1880 1130 0 0 {name=l_CW5_m lab=vss}
C {capa.sym} -1600 1100 0 0 {name=CW6 value=1f m=1}
C {lab_pin.sym} -1600 1070 0 0 {name=l_CW6_p lab=p2en}
C {lab_pin.sym} -1600 1130 0 0 {name=l_CW6_m lab=vss}
C {capa.sym} -1320 1100 0 0 {name=CW7 value=1f m=1}
C {lab_pin.sym} -1320 1070 0 0 {name=l_CW7_p lab=p2enb}
C {lab_pin.sym} -1320 1130 0 0 {name=l_CW7_m lab=vss}
C {capa.sym} -1040 1100 0 0 {name=CW8 value=2f m=1}
C {lab_pin.sym} -1040 1070 0 0 {name=l_CW8_p lab=p1gb}
C {lab_pin.sym} -1040 1130 0 0 {name=l_CW8_m lab=vss}
C {capa.sym} -760 1100 0 0 {name=CW9 value=4f m=1}
C {lab_pin.sym} -760 1070 0 0 {name=l_CW9_p lab=p1g}
C {lab_pin.sym} -760 1130 0 0 {name=l_CW9_m lab=vss}
T {runs to the hold latches} -760 1150 0 0 0.12 0.12 {}
C {capa.sym} -480 1100 0 0 {name=CW10 value=1f m=1}
C {lab_pin.sym} -480 1070 0 0 {name=l_CW10_p lab=p1late}
C {lab_pin.sym} -480 1130 0 0 {name=l_CW10_m lab=vss}
C {capa.sym} -200 1100 0 0 {name=CW11 value=1f m=1}
C {lab_pin.sym} -200 1070 0 0 {name=l_CW11_p lab=p1dn}
C {lab_pin.sym} -200 1130 0 0 {name=l_CW11_m lab=vss}
C {capa.sym} -3000 1300 0 0 {name=CW12 value=1f m=1}
C {lab_pin.sym} -3000 1270 0 0 {name=l_CW12_p lab=p1dp}
C {lab_pin.sym} -3000 1330 0 0 {name=l_CW12_m lab=vss}
C {capa.sym} -2720 1300 0 0 {name=CW13 value=3f m=1}
C {lab_pin.sym} -2720 1270 0 0 {name=l_CW13_p lab=p2gb}
C {lab_pin.sym} -2720 1330 0 0 {name=l_CW13_m lab=vss}
C {capa.sym} -2440 1300 0 0 {name=CW14 value=3f m=1}
C {lab_pin.sym} -2440 1270 0 0 {name=l_CW14_p lab=p2g}
C {lab_pin.sym} -2440 1330 0 0 {name=l_CW14_m lab=vss}
C {capa.sym} -2160 1300 0 0 {name=CW15 value=2f m=1}
C {lab_pin.sym} -2160 1270 0 0 {name=l_CW15_p lab=clkcount}
C {lab_pin.sym} -2160 1330 0 0 {name=l_CW15_m lab=vss}
C {capa.sym} -760 1300 0 0 {name=CW20 value=1f m=1}
C {lab_pin.sym} -760 1270 0 0 {name=l_CW20_p lab=cmrn}
C {lab_pin.sym} -760 1330 0 0 {name=l_CW20_m lab=vss}
C {capa.sym} -480 1300 0 0 {name=CW21 value=1f m=1}
C {lab_pin.sym} -480 1270 0 0 {name=l_CW21_p lab=cmxoff}
C {lab_pin.sym} -480 1330 0 0 {name=l_CW21_m lab=vss}
C {capa.sym} -200 1300 0 0 {name=CW22 value=1f m=1}
C {lab_pin.sym} -200 1270 0 0 {name=l_CW22_p lab=cmxon}
C {lab_pin.sym} -200 1330 0 0 {name=l_CW22_m lab=vss}
T {Boosted NMOS gate lines of the CMFB switches} -340 20 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -300 120 0 0 {name=XBR VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -340 120 0 0 {name=l_XBR_A lab=cmrb}
C {lab_pin.sym} -260 120 0 1 {name=l_XBR_Y lab=cmrdrv}
T {drives the 200 fF boost capacitor through RBR} -340 155 0 0 0.12 0.12 {}
C {sg13g2_pr/rhigh.sym} -180 220 0 0 {name=RBR model=rhigh body=vss w=0.5u l=15u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} -180 190 0 0 {name=l_RBR_p lab=cmrdrv}
C {lab_pin.sym} -180 250 0 0 {name=l_RBR_m lab=cmrbot}
T {40 kohm, a boost edge of about 8 ns that the clamps follow,
where a fast edge overshot the clamp level by 0.15 V at ss_cold and 1.32 V} -160 235 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cmim.sym} -80 120 0 0 {name=CBR model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} -80 90 0 0 {name=l_CBR_p lab=cmrbst}
C {lab_pin.sym} -80 150 0 0 {name=l_CBR_m lab=cmrbot}
T {200 fF, lifts the line by about 0.4 vdd
of vdd over its gate load} -60 160 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 120 0 0 {name=MPR l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 120 0 0 {name=l_MPR_g lab=cmrh}
C {lab_pin.sym} 140 90 0 1 {name=l_MPR_s lab=vdd}
C {lab_pin.sym} 140 120 0 1 {name=l_MPR_b lab=cmrbst}
C {lab_pin.sym} 140 150 0 1 {name=l_MPR_d lab=cmrbst}
T {recharges the boost node in the off phase,
small so little charge returns at the edge} 160 160 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 120 0 0 {name=MKR l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 120 0 0 {name=l_MKR_g lab=vclamp}
C {lab_pin.sym} 360 90 0 1 {name=l_MKR_s lab=cmrbst}
C {lab_pin.sym} 360 120 0 1 {name=l_MKR_b lab=cmrbst}
C {lab_pin.sym} 360 150 0 1 {name=l_MKR_d lab=vdd}
T {clamp of the boost node, and through MUR of the line, to vclamp,
at 1.5 V or less from 1.08 to 1.32 V. Nothing clamps the line to vdd,
because with vclamp fixed a clamp there would conduct from vdd into the off line} 380 160 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 80 0 0 {name=MUR l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 80 0 0 {name=l_MUR_g lab=cmrb}
C {lab_pin.sym} 580 50 0 1 {name=l_MUR_s lab=cmrbst}
C {lab_pin.sym} 580 80 0 1 {name=l_MUR_b lab=cmrbst}
N 580 110 580 130 {lab=cmrh}
C {lab_pin.sym} 580 120 0 1 {name=l_R_line lab=cmrh}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 160 0 0 {name=MNR l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 160 0 0 {name=l_MNR_g lab=cmrb}
C {lab_pin.sym} 580 160 0 1 {name=l_MNR_b lab=vss}
C {lab_pin.sym} 580 190 0 1 {name=l_MNR_s lab=vss}
T {line driver, 0.2 ns into the gates of both CMFBs} 520 215 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 160 0 0 {name=MNR2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 160 0 0 {name=l_MNR2_g lab=cmrn}
C {lab_pin.sym} 720 130 0 1 {name=l_MNR2_d lab=cmrh}
C {lab_pin.sym} 720 160 0 1 {name=l_MNR2_b lab=vss}
C {lab_pin.sym} 720 190 0 1 {name=l_MNR2_s lab=vss}
T {pulls the line down from cmrn, one gate before cmrb rises. Otherwise the
inverters on cmrb kick the line 0.15 V up at turn-off, at ss_cold, before MNR conducts} 660 235 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cmim.sym} -80 370 0 0 {name=CBX model=cap_cmim w=10.6u l=10.6u m=1 spiceprefix=X}
C {lab_pin.sym} -80 340 0 0 {name=l_CBX_p lab=cmxbst}
C {lab_pin.sym} -80 400 0 0 {name=l_CBX_m lab=cmxbot}
T {170 fF, less than CBR because the cmx line is lighter,
so both lines settle near the same level} -60 410 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 370 0 0 {name=MPX l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 370 0 0 {name=l_MPX_g lab=cmxh}
C {lab_pin.sym} 140 340 0 1 {name=l_MPX_s lab=vdd}
C {lab_pin.sym} 140 370 0 1 {name=l_MPX_b lab=cmxbst}
C {lab_pin.sym} 140 400 0 1 {name=l_MPX_d lab=cmxbst}
T {recharges the boost node in the off phase,
small so little charge returns at the edge} 160 410 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 370 0 0 {name=MKX l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l_MKX_g lab=vclamp}
C {lab_pin.sym} 360 340 0 1 {name=l_MKX_s lab=cmxbst}
C {lab_pin.sym} 360 370 0 1 {name=l_MKX_b lab=cmxbst}
C {lab_pin.sym} 360 400 0 1 {name=l_MKX_d lab=vdd}
T {clamp of the boost node, and through MUX of the line, to vclamp} 380 410 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 330 0 0 {name=MUX l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 330 0 0 {name=l_MUX_g lab=cmxb}
C {lab_pin.sym} 580 300 0 1 {name=l_MUX_s lab=cmxbst}
C {lab_pin.sym} 580 330 0 1 {name=l_MUX_b lab=cmxbst}
N 580 360 580 380 {lab=cmxh}
C {lab_pin.sym} 580 370 0 1 {name=l_X_line lab=cmxh}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 410 0 0 {name=MNX l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 410 0 0 {name=l_MNX_g lab=cmxb}
C {lab_pin.sym} 580 410 0 1 {name=l_MNX_b lab=vss}
C {lab_pin.sym} 580 440 0 1 {name=l_MNX_s lab=vss}
T {line driver, 0.2 ns into the gates of both CMFBs} 520 465 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 410 0 0 {name=MNX2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 410 0 0 {name=l_MNX2_g lab=cmxoff}
C {lab_pin.sym} 720 380 0 1 {name=l_MNX2_d lab=cmxh}
C {lab_pin.sym} 720 410 0 1 {name=l_MNX2_b lab=vss}
C {lab_pin.sym} 720 440 0 1 {name=l_MNX2_s lab=vss}
T {pulls the line down from cmxoff, as MNR2} 660 485 0 0 0.12 0.12 {}
C {capa.sym} -3000 1700 0 0 {name=CW34 value=12f m=1}
C {lab_pin.sym} -3000 1670 0 0 {name=l_CW34_p lab=cmrh}
C {lab_pin.sym} -3000 1730 0 0 {name=l_CW34_m lab=vss}
T {to both CMFBs} -3000 1750 0 0 0.12 0.12 {}
C {capa.sym} -2720 1700 0 0 {name=CW35 value=12f m=1}
C {lab_pin.sym} -2720 1670 0 0 {name=l_CW35_p lab=cmxh}
C {lab_pin.sym} -2720 1730 0 0 {name=l_CW35_m lab=vss}
T {to both CMFBs} -2720 1750 0 0 0.12 0.12 {}
C {capa.sym} -2440 1700 0 0 {name=CW36 value=2f m=1}
C {lab_pin.sym} -2440 1670 0 0 {name=l_CW36_p lab=cmrbst}
C {lab_pin.sym} -2440 1730 0 0 {name=l_CW36_m lab=vss}
C {capa.sym} -2160 1700 0 0 {name=CW37 value=2f m=1}
C {lab_pin.sym} -2160 1670 0 0 {name=l_CW37_p lab=cmxbst}
C {lab_pin.sym} -2160 1730 0 0 {name=l_CW37_m lab=vss}
C {capa.sym} -1880 1700 0 0 {name=CW38 value=2f m=1}
C {lab_pin.sym} -1880 1670 0 0 {name=l_CW38_p lab=cmrbot}
C {lab_pin.sym} -1880 1730 0 0 {name=l_CW38_m lab=vss}
C {capa.sym} -1600 1700 0 0 {name=CW39 value=2f m=1}
C {lab_pin.sym} -1600 1670 0 0 {name=l_CW39_p lab=cmxbot}
C {lab_pin.sym} -1600 1730 0 0 {name=l_CW39_m lab=vss}
C {capa.sym} -1320 1700 0 0 {name=CW49 value=1f m=1}
C {lab_pin.sym} -1320 1670 0 0 {name=l_CW49_p lab=cmrdrv}
C {lab_pin.sym} -1320 1730 0 0 {name=l_CW49_m lab=vss}
C {capa.sym} -1040 1700 0 0 {name=CW50 value=1f m=1}
C {lab_pin.sym} -1040 1670 0 0 {name=l_CW50_p lab=cmxdrv}
C {lab_pin.sym} -1040 1730 0 0 {name=l_CW50_m lab=vss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -300 370 0 0 {name=XBX VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -340 370 0 0 {name=l_XBX_A lab=cmxb}
C {lab_pin.sym} -260 370 0 1 {name=l_XBX_Y lab=cmxdrv}
C {sg13g2_pr/rhigh.sym} -180 520 0 0 {name=RBX model=rhigh body=vss w=0.5u l=15u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} -180 490 0 0 {name=l_RBX_p lab=cmxdrv}
C {lab_pin.sym} -180 550 0 0 {name=l_RBX_m lab=cmxbot}
T {40 kohm, as RBR} -160 535 0 0 0.12 0.12 {}
T {drives the boost capacitor. Its bottom plate stays high asleep, so
the release of pd does not lift cmxh from the vdd that MQX holds,
where a boost reached 1.72 V at ff_hot (boost testbench)} -360 415 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 370 0 0 {name=MQX l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 370 0 0 {name=l_MQX_g lab=pdb}
C {lab_pin.sym} 800 340 0 1 {name=l_MQX_s lab=vdd}
C {lab_pin.sym} 800 370 0 1 {name=l_MQX_b lab=cmxbst}
C {lab_pin.sym} 800 400 0 1 {name=l_MQX_d lab=cmxbst}
T {holds the boost node, and so cmxh, at vdd asleep,
where the off pull-down would drain it} 820 410 0 0 0.12 0.12 {}
T {Clamp gate level} 1460 20 0 0 0.25 0.25 {}
T {vclamp comes from a fixed current into a poly resistor in ophab_bias, so the clamp
level does not follow vdd. It sits near 0.9 V at ss_cold, where the lines then reach
at most 1.46 V at 1.32 V and settle near 1.31 V at 1.08 V (boost testbench). Asleep
and for about 100 ns after release it sits near vss, which holds the lines at vdd.} 1460 60 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cmim.sym} 800 120 0 0 {name=CNR model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 800 90 0 0 {name=l_CNR_p lab=cmrh}
C {lab_pin.sym} 800 150 0 0 {name=l_CNR_m lab=cmr}
T {38 fF from cmr against the 34 fF that the two CMFB
layouts couple from cmrb into cmrh (extracted), so the
opposite edges nearly cancel on the line} 820 160 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cmim.sym} 1000 500 0 0 {name=CNX model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 470 0 0 {name=l_CNX_p lab=cmxh}
C {lab_pin.sym} 1000 530 0 0 {name=l_CNX_m lab=cmx}
T {38 fF from cmx against the 33 fF that the two CMFB
layouts couple from cmxb into cmxh (extracted)} 1020 540 0 0 0.12 0.12 {}
T {Six static latches, opened in turn by p1g and p2g, pass a token from
the first p1 after release to the third p2, whose rising edge ends the
cmx hold, so cmr first closes in the fourth p1. Each latch is a pass gate
into a NOR or NAND that pd clears, with a weak keeper back to its input.} -2900 85 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -2800 180 0 0 {name=MH1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -2820 180 0 0 {name=l_MH1N_g lab=p1g}
C {lab_pin.sym} -2780 150 0 1 {name=l_MH1N_d lab=cnt1}
C {lab_pin.sym} -2780 180 0 1 {name=l_MH1N_b lab=vss}
C {lab_pin.sym} -2780 210 0 1 {name=l_MH1N_s lab=vss}
T {pulls the first latch in the first p1} -2840 240 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -2700 180 0 0 {name=MH1KP l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -2720 180 0 0 {name=l_MH1KP_g lab=run1}
C {lab_pin.sym} -2680 150 0 1 {name=l_MH1KP_s lab=vdd}
C {lab_pin.sym} -2680 180 0 1 {name=l_MH1KP_b lab=vdd}
C {lab_pin.sym} -2680 210 0 1 {name=l_MH1KP_d lab=cnt1}
C {sg13g2_pr/sg13_lv_nmos.sym} -2700 300 0 0 {name=MH1KN l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -2720 300 0 0 {name=l_MH1KN_g lab=run1}
C {lab_pin.sym} -2680 270 0 1 {name=l_MH1KN_d lab=cnt1}
C {lab_pin.sym} -2680 300 0 1 {name=l_MH1KN_b lab=vss}
C {lab_pin.sym} -2680 330 0 1 {name=l_MH1KN_s lab=vss}
T {keepers, long so that any pass gate overrides them} -2720 345 0 0 0.12 0.12 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} -2670 410 0 0 {name=XH1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -2730 390 0 0 {name=l_XH1_A lab=cnt1}
C {lab_pin.sym} -2730 430 0 0 {name=l_XH1_B lab=pd}
C {lab_pin.sym} -2610 410 0 1 {name=l_XH1_Y lab=run1}
C {sg13g2_pr/sg13_lv_nmos.sym} -2540 180 0 0 {name=MH2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -2560 180 0 0 {name=l_MH2N_g lab=p2g}
C {lab_pin.sym} -2520 150 0 1 {name=l_MH2N_d lab=run1}
C {lab_pin.sym} -2520 180 0 1 {name=l_MH2N_b lab=vss}
C {lab_pin.sym} -2520 210 0 1 {name=l_MH2N_s lab=cnt2}
C {sg13g2_pr/sg13_lv_pmos.sym} -2540 300 0 0 {name=MH2P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -2560 300 0 0 {name=l_MH2P_g lab=p2gb}
C {lab_pin.sym} -2520 270 0 1 {name=l_MH2P_s lab=run1}
C {lab_pin.sym} -2520 300 0 1 {name=l_MH2P_b lab=vdd}
C {lab_pin.sym} -2520 330 0 1 {name=l_MH2P_d lab=cnt2}
C {sg13g2_pr/sg13_lv_pmos.sym} -2440 180 0 0 {name=MH2KP l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -2460 180 0 0 {name=l_MH2KP_g lab=hold2}
C {lab_pin.sym} -2420 150 0 1 {name=l_MH2KP_s lab=vdd}
C {lab_pin.sym} -2420 180 0 1 {name=l_MH2KP_b lab=vdd}
C {lab_pin.sym} -2420 210 0 1 {name=l_MH2KP_d lab=cnt2}
C {sg13g2_pr/sg13_lv_nmos.sym} -2440 300 0 0 {name=MH2KN l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -2460 300 0 0 {name=l_MH2KN_g lab=hold2}
C {lab_pin.sym} -2420 270 0 1 {name=l_MH2KN_d lab=cnt2}
C {lab_pin.sym} -2420 300 0 1 {name=l_MH2KN_b lab=vss}
C {lab_pin.sym} -2420 330 0 1 {name=l_MH2KN_s lab=vss}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} -2410 410 0 0 {name=XH2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -2470 390 0 0 {name=l_XH2_A lab=cnt2}
C {lab_pin.sym} -2470 430 0 0 {name=l_XH2_B lab=pdb}
C {lab_pin.sym} -2350 410 0 1 {name=l_XH2_Y lab=hold2}
C {sg13g2_pr/sg13_lv_nmos.sym} -2280 180 0 0 {name=MH3N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -2300 180 0 0 {name=l_MH3N_g lab=p1g}
C {lab_pin.sym} -2260 150 0 1 {name=l_MH3N_d lab=hold2}
C {lab_pin.sym} -2260 180 0 1 {name=l_MH3N_b lab=vss}
C {lab_pin.sym} -2260 210 0 1 {name=l_MH3N_s lab=cnt3}
C {sg13g2_pr/sg13_lv_pmos.sym} -2280 300 0 0 {name=MH3P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -2300 300 0 0 {name=l_MH3P_g lab=clkcount}
C {lab_pin.sym} -2260 270 0 1 {name=l_MH3P_s lab=hold2}
C {lab_pin.sym} -2260 300 0 1 {name=l_MH3P_b lab=vdd}
C {lab_pin.sym} -2260 330 0 1 {name=l_MH3P_d lab=cnt3}
C {sg13g2_pr/sg13_lv_pmos.sym} -2180 180 0 0 {name=MH3KP l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -2200 180 0 0 {name=l_MH3KP_g lab=run3}
C {lab_pin.sym} -2160 150 0 1 {name=l_MH3KP_s lab=vdd}
C {lab_pin.sym} -2160 180 0 1 {name=l_MH3KP_b lab=vdd}
C {lab_pin.sym} -2160 210 0 1 {name=l_MH3KP_d lab=cnt3}
C {sg13g2_pr/sg13_lv_nmos.sym} -2180 300 0 0 {name=MH3KN l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -2200 300 0 0 {name=l_MH3KN_g lab=run3}
C {lab_pin.sym} -2160 270 0 1 {name=l_MH3KN_d lab=cnt3}
C {lab_pin.sym} -2160 300 0 1 {name=l_MH3KN_b lab=vss}
C {lab_pin.sym} -2160 330 0 1 {name=l_MH3KN_s lab=vss}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} -2150 410 0 0 {name=XH3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -2210 390 0 0 {name=l_XH3_A lab=cnt3}
C {lab_pin.sym} -2210 430 0 0 {name=l_XH3_B lab=pd}
C {lab_pin.sym} -2090 410 0 1 {name=l_XH3_Y lab=run3}
C {sg13g2_pr/sg13_lv_nmos.sym} -2020 180 0 0 {name=MH4N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -2040 180 0 0 {name=l_MH4N_g lab=p2g}
C {lab_pin.sym} -2000 150 0 1 {name=l_MH4N_d lab=run3}
C {lab_pin.sym} -2000 180 0 1 {name=l_MH4N_b lab=vss}
C {lab_pin.sym} -2000 210 0 1 {name=l_MH4N_s lab=cnt4}
C {sg13g2_pr/sg13_lv_pmos.sym} -2020 300 0 0 {name=MH4P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -2040 300 0 0 {name=l_MH4P_g lab=p2gb}
C {lab_pin.sym} -2000 270 0 1 {name=l_MH4P_s lab=run3}
C {lab_pin.sym} -2000 300 0 1 {name=l_MH4P_b lab=vdd}
C {lab_pin.sym} -2000 330 0 1 {name=l_MH4P_d lab=cnt4}
C {sg13g2_pr/sg13_lv_pmos.sym} -1920 180 0 0 {name=MH4KP l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1940 180 0 0 {name=l_MH4KP_g lab=hold4}
C {lab_pin.sym} -1900 150 0 1 {name=l_MH4KP_s lab=vdd}
C {lab_pin.sym} -1900 180 0 1 {name=l_MH4KP_b lab=vdd}
C {lab_pin.sym} -1900 210 0 1 {name=l_MH4KP_d lab=cnt4}
C {sg13g2_pr/sg13_lv_nmos.sym} -1920 300 0 0 {name=MH4KN l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1940 300 0 0 {name=l_MH4KN_g lab=hold4}
C {lab_pin.sym} -1900 270 0 1 {name=l_MH4KN_d lab=cnt4}
C {lab_pin.sym} -1900 300 0 1 {name=l_MH4KN_b lab=vss}
C {lab_pin.sym} -1900 330 0 1 {name=l_MH4KN_s lab=vss}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} -1890 410 0 0 {name=XH4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -1950 390 0 0 {name=l_XH4_A lab=cnt4}
C {lab_pin.sym} -1950 430 0 0 {name=l_XH4_B lab=pdb}
C {lab_pin.sym} -1830 410 0 1 {name=l_XH4_Y lab=hold4}
C {sg13g2_pr/sg13_lv_nmos.sym} -1760 180 0 0 {name=MH5N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1780 180 0 0 {name=l_MH5N_g lab=p1g}
C {lab_pin.sym} -1740 150 0 1 {name=l_MH5N_d lab=hold4}
C {lab_pin.sym} -1740 180 0 1 {name=l_MH5N_b lab=vss}
C {lab_pin.sym} -1740 210 0 1 {name=l_MH5N_s lab=cnt5}
C {sg13g2_pr/sg13_lv_pmos.sym} -1760 300 0 0 {name=MH5P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1780 300 0 0 {name=l_MH5P_g lab=clkcount}
C {lab_pin.sym} -1740 270 0 1 {name=l_MH5P_s lab=hold4}
C {lab_pin.sym} -1740 300 0 1 {name=l_MH5P_b lab=vdd}
C {lab_pin.sym} -1740 330 0 1 {name=l_MH5P_d lab=cnt5}
C {sg13g2_pr/sg13_lv_pmos.sym} -1660 180 0 0 {name=MH5KP l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1680 180 0 0 {name=l_MH5KP_g lab=run5}
C {lab_pin.sym} -1640 150 0 1 {name=l_MH5KP_s lab=vdd}
C {lab_pin.sym} -1640 180 0 1 {name=l_MH5KP_b lab=vdd}
C {lab_pin.sym} -1640 210 0 1 {name=l_MH5KP_d lab=cnt5}
C {sg13g2_pr/sg13_lv_nmos.sym} -1660 300 0 0 {name=MH5KN l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1680 300 0 0 {name=l_MH5KN_g lab=run5}
C {lab_pin.sym} -1640 270 0 1 {name=l_MH5KN_d lab=cnt5}
C {lab_pin.sym} -1640 300 0 1 {name=l_MH5KN_b lab=vss}
C {lab_pin.sym} -1640 330 0 1 {name=l_MH5KN_s lab=vss}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} -1630 410 0 0 {name=XH5 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -1690 390 0 0 {name=l_XH5_A lab=cnt5}
C {lab_pin.sym} -1690 430 0 0 {name=l_XH5_B lab=pd}
C {lab_pin.sym} -1570 410 0 1 {name=l_XH5_Y lab=run5}
C {sg13g2_pr/sg13_lv_nmos.sym} -1500 180 0 0 {name=MH6N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1520 180 0 0 {name=l_MH6N_g lab=p2g}
C {lab_pin.sym} -1480 150 0 1 {name=l_MH6N_d lab=run5}
C {lab_pin.sym} -1480 180 0 1 {name=l_MH6N_b lab=vss}
C {lab_pin.sym} -1480 210 0 1 {name=l_MH6N_s lab=cnt6}
C {sg13g2_pr/sg13_lv_pmos.sym} -1500 300 0 0 {name=MH6P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1520 300 0 0 {name=l_MH6P_g lab=p2gb}
C {lab_pin.sym} -1480 270 0 1 {name=l_MH6P_s lab=run5}
C {lab_pin.sym} -1480 300 0 1 {name=l_MH6P_b lab=vdd}
C {lab_pin.sym} -1480 330 0 1 {name=l_MH6P_d lab=cnt6}
C {sg13g2_pr/sg13_lv_pmos.sym} -1400 180 0 0 {name=MH6KP l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1420 180 0 0 {name=l_MH6KP_g lab=hold6}
C {lab_pin.sym} -1380 150 0 1 {name=l_MH6KP_s lab=vdd}
C {lab_pin.sym} -1380 180 0 1 {name=l_MH6KP_b lab=vdd}
C {lab_pin.sym} -1380 210 0 1 {name=l_MH6KP_d lab=cnt6}
C {sg13g2_pr/sg13_lv_nmos.sym} -1400 300 0 0 {name=MH6KN l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1420 300 0 0 {name=l_MH6KN_g lab=hold6}
C {lab_pin.sym} -1380 270 0 1 {name=l_MH6KN_d lab=cnt6}
C {lab_pin.sym} -1380 300 0 1 {name=l_MH6KN_b lab=vss}
C {lab_pin.sym} -1380 330 0 1 {name=l_MH6KN_s lab=vss}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} -1370 410 0 0 {name=XH6 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -1430 390 0 0 {name=l_XH6_A lab=cnt6}
C {lab_pin.sym} -1430 430 0 0 {name=l_XH6_B lab=pdb}
C {lab_pin.sym} -1310 410 0 1 {name=l_XH6_Y lab=hold6}
T {falls at the third p2 after release} -1430 455 0 0 0.12 0.12 {}
T {Masters open in p2 and slaves in p1, so the gap between the phases keeps
a change of mode from racing through, and modeq moves only at a p1 rise,
two p1 edges after mode. pd opens all four, so modeq follows the pin asleep.} -2900 530 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -2800 640 0 0 {name=MM1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -2820 640 0 0 {name=l_MM1N_g lab=modeck2}
C {lab_pin.sym} -2780 610 0 1 {name=l_MM1N_d lab=mode}
C {lab_pin.sym} -2780 640 0 1 {name=l_MM1N_b lab=vss}
C {lab_pin.sym} -2780 670 0 1 {name=l_MM1N_s lab=mode1m}
C {sg13g2_pr/sg13_lv_pmos.sym} -2800 760 0 0 {name=MM1P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -2820 760 0 0 {name=l_MM1P_g lab=modeck2b}
C {lab_pin.sym} -2780 730 0 1 {name=l_MM1P_s lab=mode}
C {lab_pin.sym} -2780 760 0 1 {name=l_MM1P_b lab=vdd}
C {lab_pin.sym} -2780 790 0 1 {name=l_MM1P_d lab=mode1m}
C {sg13g2_pr/sg13_lv_pmos.sym} -2700 640 0 0 {name=MM1KP l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -2720 640 0 0 {name=l_MM1KP_g lab=mode1mb}
C {lab_pin.sym} -2680 610 0 1 {name=l_MM1KP_s lab=vdd}
C {lab_pin.sym} -2680 640 0 1 {name=l_MM1KP_b lab=vdd}
C {lab_pin.sym} -2680 670 0 1 {name=l_MM1KP_d lab=mode1m}
C {sg13g2_pr/sg13_lv_nmos.sym} -2700 760 0 0 {name=MM1KN l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -2720 760 0 0 {name=l_MM1KN_g lab=mode1mb}
C {lab_pin.sym} -2680 730 0 1 {name=l_MM1KN_d lab=mode1m}
C {lab_pin.sym} -2680 760 0 1 {name=l_MM1KN_b lab=vss}
C {lab_pin.sym} -2680 790 0 1 {name=l_MM1KN_s lab=vss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -2650 880 0 0 {name=XM1M VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -2690 880 0 0 {name=l_XM1M_A lab=mode1m}
C {lab_pin.sym} -2610 880 0 1 {name=l_XM1M_Y lab=mode1mb}
T {first stage, may go metastable} -2840 910 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -2540 640 0 0 {name=MM2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -2560 640 0 0 {name=l_MM2N_g lab=modeck1}
C {lab_pin.sym} -2520 610 0 1 {name=l_MM2N_d lab=mode1mb}
C {lab_pin.sym} -2520 640 0 1 {name=l_MM2N_b lab=vss}
C {lab_pin.sym} -2520 670 0 1 {name=l_MM2N_s lab=mode1s}
C {sg13g2_pr/sg13_lv_pmos.sym} -2540 760 0 0 {name=MM2P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -2560 760 0 0 {name=l_MM2P_g lab=modeck1b}
C {lab_pin.sym} -2520 730 0 1 {name=l_MM2P_s lab=mode1mb}
C {lab_pin.sym} -2520 760 0 1 {name=l_MM2P_b lab=vdd}
C {lab_pin.sym} -2520 790 0 1 {name=l_MM2P_d lab=mode1s}
C {sg13g2_pr/sg13_lv_pmos.sym} -2440 640 0 0 {name=MM2KP l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -2460 640 0 0 {name=l_MM2KP_g lab=mode1}
C {lab_pin.sym} -2420 610 0 1 {name=l_MM2KP_s lab=vdd}
C {lab_pin.sym} -2420 640 0 1 {name=l_MM2KP_b lab=vdd}
C {lab_pin.sym} -2420 670 0 1 {name=l_MM2KP_d lab=mode1s}
C {sg13g2_pr/sg13_lv_nmos.sym} -2440 760 0 0 {name=MM2KN l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -2460 760 0 0 {name=l_MM2KN_g lab=mode1}
C {lab_pin.sym} -2420 730 0 1 {name=l_MM2KN_d lab=mode1s}
C {lab_pin.sym} -2420 760 0 1 {name=l_MM2KN_b lab=vss}
C {lab_pin.sym} -2420 790 0 1 {name=l_MM2KN_s lab=vss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -2390 880 0 0 {name=XM1S VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -2430 880 0 0 {name=l_XM1S_A lab=mode1s}
C {lab_pin.sym} -2350 880 0 1 {name=l_XM1S_Y lab=mode1}
C {sg13g2_pr/sg13_lv_nmos.sym} -2280 640 0 0 {name=MM3N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -2300 640 0 0 {name=l_MM3N_g lab=modeck2}
C {lab_pin.sym} -2260 610 0 1 {name=l_MM3N_d lab=mode1}
C {lab_pin.sym} -2260 640 0 1 {name=l_MM3N_b lab=vss}
C {lab_pin.sym} -2260 670 0 1 {name=l_MM3N_s lab=mode2m}
C {sg13g2_pr/sg13_lv_pmos.sym} -2280 760 0 0 {name=MM3P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -2300 760 0 0 {name=l_MM3P_g lab=modeck2b}
C {lab_pin.sym} -2260 730 0 1 {name=l_MM3P_s lab=mode1}
C {lab_pin.sym} -2260 760 0 1 {name=l_MM3P_b lab=vdd}
C {lab_pin.sym} -2260 790 0 1 {name=l_MM3P_d lab=mode2m}
C {sg13g2_pr/sg13_lv_pmos.sym} -2180 640 0 0 {name=MM3KP l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -2200 640 0 0 {name=l_MM3KP_g lab=mode2mb}
C {lab_pin.sym} -2160 610 0 1 {name=l_MM3KP_s lab=vdd}
C {lab_pin.sym} -2160 640 0 1 {name=l_MM3KP_b lab=vdd}
C {lab_pin.sym} -2160 670 0 1 {name=l_MM3KP_d lab=mode2m}
C {sg13g2_pr/sg13_lv_nmos.sym} -2180 760 0 0 {name=MM3KN l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -2200 760 0 0 {name=l_MM3KN_g lab=mode2mb}
C {lab_pin.sym} -2160 730 0 1 {name=l_MM3KN_d lab=mode2m}
C {lab_pin.sym} -2160 760 0 1 {name=l_MM3KN_b lab=vss}
C {lab_pin.sym} -2160 790 0 1 {name=l_MM3KN_s lab=vss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -2130 880 0 0 {name=XM2M VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -2170 880 0 0 {name=l_XM2M_A lab=mode2m}
C {lab_pin.sym} -2090 880 0 1 {name=l_XM2M_Y lab=mode2mb}
C {sg13g2_pr/sg13_lv_nmos.sym} -2020 640 0 0 {name=MM4N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -2040 640 0 0 {name=l_MM4N_g lab=modeck1}
C {lab_pin.sym} -2000 610 0 1 {name=l_MM4N_d lab=mode2mb}
C {lab_pin.sym} -2000 640 0 1 {name=l_MM4N_b lab=vss}
C {lab_pin.sym} -2000 670 0 1 {name=l_MM4N_s lab=mode2s}
C {sg13g2_pr/sg13_lv_pmos.sym} -2020 760 0 0 {name=MM4P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -2040 760 0 0 {name=l_MM4P_g lab=modeck1b}
C {lab_pin.sym} -2000 730 0 1 {name=l_MM4P_s lab=mode2mb}
C {lab_pin.sym} -2000 760 0 1 {name=l_MM4P_b lab=vdd}
C {lab_pin.sym} -2000 790 0 1 {name=l_MM4P_d lab=mode2s}
C {sg13g2_pr/sg13_lv_pmos.sym} -1920 640 0 0 {name=MM4KP l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1940 640 0 0 {name=l_MM4KP_g lab=modeq}
C {lab_pin.sym} -1900 610 0 1 {name=l_MM4KP_s lab=vdd}
C {lab_pin.sym} -1900 640 0 1 {name=l_MM4KP_b lab=vdd}
C {lab_pin.sym} -1900 670 0 1 {name=l_MM4KP_d lab=mode2s}
C {sg13g2_pr/sg13_lv_nmos.sym} -1920 760 0 0 {name=MM4KN l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1940 760 0 0 {name=l_MM4KN_g lab=modeq}
C {lab_pin.sym} -1900 730 0 1 {name=l_MM4KN_d lab=mode2s}
C {lab_pin.sym} -1900 760 0 1 {name=l_MM4KN_b lab=vss}
C {lab_pin.sym} -1900 790 0 1 {name=l_MM4KN_s lab=vss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -1870 880 0 0 {name=XM2S VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -1910 880 0 0 {name=l_XM2S_A lab=mode2s}
C {lab_pin.sym} -1830 880 0 1 {name=l_XM2S_Y lab=modeq}
T {20 fF output and its complement} -1910 910 0 0 0.12 0.12 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -1450 920 0 0 {name=XMQB VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -1490 920 0 0 {name=l_XMQB_A lab=modeq}
C {lab_pin.sym} -1410 920 0 1 {name=l_XMQB_Y lab=modeqb}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} -1600 640 0 0 {name=XMC2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -1660 620 0 0 {name=l_XMC2_A lab=p2gb}
C {lab_pin.sym} -1660 660 0 0 {name=l_XMC2_B lab=pdb}
C {lab_pin.sym} -1540 640 0 1 {name=l_XMC2_Y lab=modeck2}
T {masters open in p2 or asleep} -1660 685 0 0 0.12 0.12 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -1450 640 0 0 {name=XMC2I VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -1490 640 0 0 {name=l_XMC2I_A lab=modeck2}
C {lab_pin.sym} -1410 640 0 1 {name=l_XMC2I_Y lab=modeck2b}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} -1600 800 0 0 {name=XMC1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -1660 780 0 0 {name=l_XMC1_A lab=clkcount}
C {lab_pin.sym} -1660 820 0 0 {name=l_XMC1_B lab=pdb}
C {lab_pin.sym} -1540 800 0 1 {name=l_XMC1_Y lab=modeck1}
T {slaves open in p1 or asleep} -1660 845 0 0 0.12 0.12 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -1450 800 0 0 {name=XMC1I VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -1490 800 0 0 {name=l_XMC1I_A lab=modeck1}
C {lab_pin.sym} -1410 800 0 1 {name=l_XMC1I_Y lab=modeck1b}
C {sg13g2_pr/rhigh.sym} -1000 680 0 0 {name=RPD model=rhigh body=vss w=0.5u l=27u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} -1000 650 0 0 {name=l_RPD_p lab=pdb}
C {lab_pin.sym} -1000 710 0 0 {name=l_RPD_m lab=pddly}
T {about 75 kohm} -970 665 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cmim.sym} -850 700 0 0 {name=CPD model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} -850 670 0 0 {name=l_CPD_p lab=pddly}
C {lab_pin.sym} -850 730 0 0 {name=l_CPD_m lab=vss}
T {38 fF, so pda rises 3.7 ns after pd at tt
and 2.1 ns at ff_hot, where the switch lines
settle within 0.8 ns} -830 740 0 0 0.12 0.12 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} -600 680 0 0 {name=XPA7 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -660 660 0 0 {name=l_XPA7_A lab=pdb}
C {lab_pin.sym} -660 700 0 0 {name=l_XPA7_B lab=pddly}
C {lab_pin.sym} -540 680 0 1 {name=l_XPA7_Y lab=pda}
T {release passes straight through pdb} -660 740 0 0 0.12 0.12 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} -400 680 0 0 {name=XPA9 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -440 680 0 0 {name=l_XPA9_A lab=pda}
C {lab_pin.sym} -360 680 0 1 {name=l_XPA9_Y lab=pdab}
T {complement for the bias generator} -440 715 0 0 0.12 0.12 {}
C {capa.sym} -1880 1300 0 0 {name=CW16 value=1f m=1}
C {lab_pin.sym} -1880 1270 0 0 {name=l_CW16_p lab=run1}
C {lab_pin.sym} -1880 1330 0 0 {name=l_CW16_m lab=vss}
C {capa.sym} -1600 1300 0 0 {name=CW17 value=1f m=1}
C {lab_pin.sym} -1600 1270 0 0 {name=l_CW17_p lab=hold2}
C {lab_pin.sym} -1600 1330 0 0 {name=l_CW17_m lab=vss}
C {capa.sym} -1320 1300 0 0 {name=CW18 value=1f m=1}
C {lab_pin.sym} -1320 1270 0 0 {name=l_CW18_p lab=run3}
C {lab_pin.sym} -1320 1330 0 0 {name=l_CW18_m lab=vss}
C {capa.sym} -1040 1300 0 0 {name=CW19 value=1f m=1}
C {lab_pin.sym} -1040 1270 0 0 {name=l_CW19_p lab=hold4}
C {lab_pin.sym} -1040 1330 0 0 {name=l_CW19_m lab=vss}
C {capa.sym} -3000 1500 0 0 {name=CW23 value=1f m=1}
C {lab_pin.sym} -3000 1470 0 0 {name=l_CW23_p lab=run5}
C {lab_pin.sym} -3000 1530 0 0 {name=l_CW23_m lab=vss}
C {capa.sym} -2720 1500 0 0 {name=CW24 value=2f m=1}
C {lab_pin.sym} -2720 1470 0 0 {name=l_CW24_p lab=hold6}
C {lab_pin.sym} -2720 1530 0 0 {name=l_CW24_m lab=vss}
T {to the cmx gate} -2720 1550 0 0 0.12 0.12 {}
C {capa.sym} -2440 1500 0 0 {name=CW25 value=1f m=1}
C {lab_pin.sym} -2440 1470 0 0 {name=l_CW25_p lab=cnt1}
C {lab_pin.sym} -2440 1530 0 0 {name=l_CW25_m lab=vss}
C {capa.sym} -2160 1500 0 0 {name=CW26 value=1f m=1}
C {lab_pin.sym} -2160 1470 0 0 {name=l_CW26_p lab=cnt2}
C {lab_pin.sym} -2160 1530 0 0 {name=l_CW26_m lab=vss}
C {capa.sym} -1880 1500 0 0 {name=CW27 value=1f m=1}
C {lab_pin.sym} -1880 1470 0 0 {name=l_CW27_p lab=cnt3}
C {lab_pin.sym} -1880 1530 0 0 {name=l_CW27_m lab=vss}
C {capa.sym} -1600 1500 0 0 {name=CW28 value=1f m=1}
C {lab_pin.sym} -1600 1470 0 0 {name=l_CW28_p lab=cnt4}
C {lab_pin.sym} -1600 1530 0 0 {name=l_CW28_m lab=vss}
C {capa.sym} -1320 1500 0 0 {name=CW29 value=1f m=1}
C {lab_pin.sym} -1320 1470 0 0 {name=l_CW29_p lab=cnt5}
C {lab_pin.sym} -1320 1530 0 0 {name=l_CW29_m lab=vss}
C {capa.sym} -1040 1500 0 0 {name=CW30 value=1f m=1}
C {lab_pin.sym} -1040 1470 0 0 {name=l_CW30_p lab=cnt6}
C {lab_pin.sym} -1040 1530 0 0 {name=l_CW30_m lab=vss}
C {capa.sym} -760 1500 0 0 {name=CW31 value=1f m=1}
C {lab_pin.sym} -760 1470 0 0 {name=l_CW31_p lab=mode1m}
C {lab_pin.sym} -760 1530 0 0 {name=l_CW31_m lab=vss}
C {capa.sym} -480 1500 0 0 {name=CW32 value=1f m=1}
C {lab_pin.sym} -480 1470 0 0 {name=l_CW32_p lab=mode1mb}
C {lab_pin.sym} -480 1530 0 0 {name=l_CW32_m lab=vss}
C {capa.sym} -200 1500 0 0 {name=CW33 value=1f m=1}
C {lab_pin.sym} -200 1470 0 0 {name=l_CW33_p lab=mode1s}
C {lab_pin.sym} -200 1530 0 0 {name=l_CW33_m lab=vss}
C {capa.sym} -3000 1900 0 0 {name=CW40 value=1f m=1}
C {lab_pin.sym} -3000 1870 0 0 {name=l_CW40_p lab=mode1}
C {lab_pin.sym} -3000 1930 0 0 {name=l_CW40_m lab=vss}
C {capa.sym} -2720 1900 0 0 {name=CW41 value=1f m=1}
C {lab_pin.sym} -2720 1870 0 0 {name=l_CW41_p lab=mode2m}
C {lab_pin.sym} -2720 1930 0 0 {name=l_CW41_m lab=vss}
C {capa.sym} -2440 1900 0 0 {name=CW42 value=1f m=1}
C {lab_pin.sym} -2440 1870 0 0 {name=l_CW42_p lab=mode2mb}
C {lab_pin.sym} -2440 1930 0 0 {name=l_CW42_m lab=vss}
C {capa.sym} -2160 1900 0 0 {name=CW43 value=1f m=1}
C {lab_pin.sym} -2160 1870 0 0 {name=l_CW43_p lab=mode2s}
C {lab_pin.sym} -2160 1930 0 0 {name=l_CW43_m lab=vss}
C {capa.sym} -1880 1900 0 0 {name=CW44 value=2f m=1}
C {lab_pin.sym} -1880 1870 0 0 {name=l_CW44_p lab=modeck1}
C {lab_pin.sym} -1880 1930 0 0 {name=l_CW44_m lab=vss}
T {to all four latches} -1880 1950 0 0 0.12 0.12 {}
C {capa.sym} -1600 1900 0 0 {name=CW45 value=2f m=1}
C {lab_pin.sym} -1600 1870 0 0 {name=l_CW45_p lab=modeck1b}
C {lab_pin.sym} -1600 1930 0 0 {name=l_CW45_m lab=vss}
C {capa.sym} -1320 1900 0 0 {name=CW46 value=2f m=1}
C {lab_pin.sym} -1320 1870 0 0 {name=l_CW46_p lab=modeck2}
C {lab_pin.sym} -1320 1930 0 0 {name=l_CW46_m lab=vss}
C {capa.sym} -1040 1900 0 0 {name=CW47 value=2f m=1}
C {lab_pin.sym} -1040 1870 0 0 {name=l_CW47_p lab=modeck2b}
C {lab_pin.sym} -1040 1930 0 0 {name=l_CW47_m lab=vss}
C {capa.sym} -760 1900 0 0 {name=CW48 value=1f m=1}
C {lab_pin.sym} -760 1870 0 0 {name=l_CW48_p lab=pddly}
C {lab_pin.sym} -760 1930 0 0 {name=l_CW48_m lab=vss}
