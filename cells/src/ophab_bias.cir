* OPHAB bias generator
.subckt ophab_bias iref mode pda pdab vbpt vb1 vbn vbnc vbpl vref1 vb2 vcmo vcmi vb1gate vcmisource vdd vss

* reference input, cascoded as the mode legs
MS0 iref pdab ng0 vss sg13_lv_nmos w=2u l=0.13u ng=1 ; opens iref at power-down, drops under 20 mV at 10 uA
MN0 n0 ng0 vss vss sg13_lv_nmos w=4u l=1u ng=4 ; 10 uA, four fingers of the 1 um unit that the mode legs repeat
MN0C ng0 vbnc n0 vss sg13_lv_nmos w=3.333u l=0.13u ng=4 ; gate on the cascode drain, four fingers of the unit cascode, so MN0 sees the drain voltage of the units

* mode-scaled master leg
MNM1 mm1 ng0 vss vss sg13_lv_nmos w=1u l=1u ng=1 ; unit 2.5 uA, the low-power current
MNM2 mm2 ng0 vss vss sg13_lv_nmos w=1u l=1u ng=1 ; unit switched in by mode
MNM3 mm3 ng0 vss vss sg13_lv_nmos w=1u l=1u ng=1 ; unit switched in by mode
MNM4 mm4 ng0 vss vss sg13_lv_nmos w=1u l=1u ng=1 ; unit switched in by mode
MSM2 mc2 mode mm2 vss sg13_lv_nmos w=2u l=0.13u ng=1 ; mode switch under its cascode, a few mV drop
MSM3 mc3 mode mm3 vss sg13_lv_nmos w=2u l=0.13u ng=1 ; mode switch
MSM4 mc4 mode mm4 vss sg13_lv_nmos w=2u l=0.13u ng=1 ; mode switch
MNMC1 vbp0 vbnc mm1 vss sg13_lv_nmos w=0.833u l=0.13u ng=1 ; one cascode a unit at the density of MN0C, so the unit drains sit at n0 in both modes
MNMC2 vbp0 vbnc mc2 vss sg13_lv_nmos w=0.833u l=0.13u ng=1 ; unit cascode
MNMC3 vbp0 vbnc mc3 vss sg13_lv_nmos w=0.833u l=0.13u ng=1 ; unit cascode
MNMC4 vbp0 vbnc mc4 vss sg13_lv_nmos w=0.833u l=0.13u ng=1 ; unit cascode
MP0 vbp0 vbp0 vdd vdd sg13_lv_pmos w=2u l=1u ng=2 ; 10 uA fast or 2.5 uA low power sets every line below, reads 1.01 and 1.02 of it at tt, 0.99 and 1.00 at ss_cold (bias_op testbench, fast and low power)

* cascode leg
MNM5 vbpf ng0 vss vss sg13_lv_nmos w=2u l=1u ng=2 ; 5 uA fixed, so the folding node does not fall to 0.1 V in low-power mode; uncascoded because vbnc comes from this leg, so its drain at vbpf gives it 1.20 times its current at tt and 1.16 at ss_cold (bias_op testbench)
MPF vbpf vbpf vdd vdd sg13_lv_pmos w=1u l=1u ng=1 ; fixed master
MPC vbnc vbpf vdd vdd sg13_lv_pmos w=1u l=1u ng=1 ; 5 uA into the cascode stack in both modes

* PMOS legs
MPA vbn vbp0 vdd vdd sg13_lv_pmos w=1u l=1u ng=1 ; 5 uA into the sink diode
MPD vb2 vbp0 vdd vdd sg13_lv_pmos w=1u l=1u ng=1 ; 5 uA into the Mc diode

* NMOS diode, cascoded so its drain sits at the folding-node level
* At ff_hot in low-power mode vbn falls to 0.17 V, under the 0.35 V folding
* node, so MNB leaves saturation and the legs read 1.3 times their current.
MNB nb vbn vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ; gate on the cascode drain, unit of M3 and M4 (12 fingers, 60 uA), reads 1.02 and 1.04 of 5 uA at tt, 0.99 and 1.01 at ss_cold (bias_op testbench, fast and low power)
MNBC vbn vbnc nb vss sg13_lv_nmos w=1.667u l=0.2u ng=1 ; longer than the M5 replica because its drain sits 0.35 V lower, so nb lands on the folding node and MNB on the drain voltage of M3
MNC vbnc vbnc mc vss sg13_lv_nmos w=1.667u l=0.13u ng=1 ; replica of M5 at its current density
MNC2 mc vbnc vss vss sg13_lv_nmos w=0.3u l=1u ng=1 ; narrow triode foot that holds the folding node at 0.21 V fast and 0.26 V low power at tt, 0.16 and 0.21 V at ss_cold (bias_op testbench, fast and low power)
MND vb2 vb2 vss vss sg13_lv_nmos w=1.9u l=0.4u ng=1 ; reference of Mc1 and Mc2 and of CMFB2, Mc1 (10.5 times this diode) draws about I9 - I15 near ctl2 = vb2, and ctl2 - vb2 reads -15 and -28 mV at tt, -6 and -15 mV at ss_cold, -23 and -44 mV at ff_hot (bias_op testbench, fast and low power)

* NMOS legs, cascoded as the diode
MNE ne vbn vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ; 5 uA from the tail diode, reads 0.99 and 1.04 of it at tt, 0.94 and 0.96 at ss_cold (bias_op testbench, fast and low power)
MNEC vbpt vbnc ne vss sg13_lv_nmos w=1.667u l=0.13u ng=1 ; holds the drain of MNE at that of MNB
MNF nf vbn vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ; 5 uA from the load diode, 0.99 and 1.04 at tt, 0.93 and 0.96 at ss_cold
MNFC vbpl vbnc nf vss sg13_lv_nmos w=1.667u l=0.13u ng=1 ; as MNEC
MNG ng vbn vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ; 5 uA from the replica, 0.99 and 1.04 at tt, 0.94 and 0.96 at ss_cold
MNGC vref1 vbnc ng vss sg13_lv_nmos w=1.667u l=0.13u ng=1 ; as MNEC

* PMOS diodes
MPT vbpt vbpt vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 ; unit of the tail (MT1 8 fingers, MT2 4 units)
MPL vbpl vbpl vdd vdd sg13_lv_pmos w=4u l=2u ng=2 ; unit of M7 and M8 (2 um fingers, 6 units, 30 uA)
MPR vref1 vref1 vdd vdd sg13_lv_pmos w=2u l=0.3u ng=1 ; replica of M9 at a thirtieth, drawn as one of its 2 um fingers, its Vsg sets the o1 level

* first-stage replica: a quarter of one half of the folded cascode, with its
* MT2 gate closed on its own o1 so that vb1 is the ctl1 that balances the
* stage, and CMFB1 then holds o1 at vref1 at every corner and mode
MRT1 rt vbpt vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 ; an eighth of MT1, the replica carries half a tail
MRT2 rt vb1gate vdd vdd sg13_lv_pmos w=0.8u l=0.5u ng=1 ; a tenth of MT2, its gate is the servoed vb1 (tied at the top level, and opened by the bias_loops testbench); ctl1 - vb1 reads 4 to 11 mV at the four corners in both modes (bias_op testbench, fast and low power)
MRI rf vss rt vdd sg13_lv_pmos w=12u l=0.2u ng=2 ; a quarter of M1 with its gate at vss, 0.22 V under the gates of the pair at vcmi at tt, which the sizes of MRT2 and MRS take up; body on vdd as M1
MRS rf vbn vss vss sg13_lv_nmos w=6.1u l=0.5u ng=3 ; a quarter of M3, 2% wide to centre ctl1 - vb1 over the corners
MRC vb1 vbnc rf vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ; a quarter of M5
MRL vb1 vbpl vdd vdd sg13_lv_pmos w=6u l=2u ng=3 ; a quarter of M7, its drain is the replica o1
CR1 vb1 vss cap_cmim w=18.3u l=18.3u ; 0.5 pF, dominant pole of the replica loop, which crosses over at 4.0 MHz fast and 1.8 MHz low power at tt with 99 and 96 deg of margin (bias_loops testbench), and a reservoir for the CMFB1 refresh

* input common-mode reference vcmi, about 0.2 V above vss
* The summing nodes fall about 60 mV below their p1 level in p2. Reset to vss,
* they would forward-bias the drain junctions of the vcmi switches, which at
* 125 C drift the held phase by 0.1 % in a microsecond. A follower holds vcmi
* at the drop of a 60 kohm resistor, from fixed legs that do not follow the mode.
MPG vgf vbpf vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 ; 2.5 uA from the fixed master
MNG2 vgf vgf vrc vss sg13_lv_nmos w=2u l=0.5u ng=1 ; replica of the follower at its current density
RCM vrc vss vss rppd w=0.5u l=115u ; 60 kohm, sets vcmi at 0.22 V at tt and 0.21 V at ss_cold (bias_op testbench)
MNFL vdd vgf vcmisource vss sg13_lv_nmos w=2u l=0.5u ng=1 ; follower, sources the summing-node charge each p1, its source tied to vcmi at the top level
MNSK vcmi ng0 vss vss sg13_lv_nmos w=1u l=1u ng=1 ; 2.5 uA bias of the follower, off asleep with ng0
CCM vcmi vss cap_cmim w=25.8u l=25.8u ; 1 pF reservoir for the 0.2 pC that the summing nodes take in each p1. With the network on vcmi the follower crosses over at 2.4 MHz at tt (bias_loops testbench), a time constant near 65 ns, so vcmi recovers over a few phases and not within one p1
MQ10 vgf pda vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; follower gate to vss asleep

* output common-mode reference
MPV vtop pda vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; divider opens at power-down
RV1 vtop vcmo vss rppd w=0.5u l=115u ; 60 kohm, 10 uA through the divider
RV2 vcmo vbot vss rppd w=0.5u l=115u ; matched to RV1 so vcmo = vdd/2
MNV vbot pdab vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; divider opens at power-down

* power-down pulls
MQ0 ng0 pda vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; NMOS lines to vss asleep
MQ1 vbn pda vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; off rail
MQ2 vbnc pda vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; off rail
MQ3 vb2 pda vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; off rail
MQ4 vbp0 pdab vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; PMOS lines to vdd asleep
MQ5 vbpt pdab vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; off rail
MQ6 vbpl pdab vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; off rail
MQ7 vref1 pdab vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; off rail
MQ8 vbpf pdab vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; off rail
MQ9 vb1 pdab vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; replica o1 to vdd asleep, so MRT2 is off

* estimated wire loads
CW1 ng0 vss wire c=3f ; mirror gate route
CW2 vbp0 vss wire c=3f ; master gate route
CW10 vbpf vss wire c=2f ; fixed master gate route
CW3 vbn vss wire c=15f ; long route to the OTA sinks
CW4 vbnc vss wire c=15f ; long route to the OTA cascodes
CW5 vbpt vss wire c=15f ; long route to the OTA tail
CW11 vb1 vss wire c=10f ; route to CMFB1
CW6 vbpl vss wire c=15f ; long route to the OTA loads
CW7 vref1 vss wire c=10f ; route to CMFB1
CW8 vb2 vss wire c=10f ; route to CMFB2
CW9 vcmo vss wire c=10f ; route to CMFB2
CW12 vcmi vss wire c=10f ; route to the vcmi switches
.ends
