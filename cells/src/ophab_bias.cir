* OPHAB bias generator
.subckt ophab_bias iref mode pda pdab vbpt vb1 vbn vbnc vbpl vref1 vb2 vcmo vcmi vdd vss

* reference input
MS0 iref pdab ng0 vss sg13_lv_nmos w=2u l=0.13u ng=1 ; opens iref at power-down, drops under 20 mV at 10 uA
MN0 ng0 ng0 vss vss sg13_lv_nmos w=4u l=1u ng=1 ; 10 uA at 2.5 uA/um, long for mirror accuracy

* mode-scaled master leg
MNM1 vbp0 ng0 vss vss sg13_lv_nmos w=1u l=1u ng=1 ; unit 2.5 uA, the low-power current
MNM2 mm2 ng0 vss vss sg13_lv_nmos w=1u l=1u ng=1 ; unit switched in by mode
MNM3 mm3 ng0 vss vss sg13_lv_nmos w=1u l=1u ng=1 ; unit switched in by mode
MNM4 mm4 ng0 vss vss sg13_lv_nmos w=1u l=1u ng=1 ; unit switched in by mode
MSM2 vbp0 mode mm2 vss sg13_lv_nmos w=2u l=0.13u ng=1 ; mode switch, a few mV drop
MSM3 vbp0 mode mm3 vss sg13_lv_nmos w=2u l=0.13u ng=1 ; mode switch
MSM4 vbp0 mode mm4 vss sg13_lv_nmos w=2u l=0.13u ng=1 ; mode switch
MP0 vbp0 vbp0 vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ; 10 uA fast or 2.5 uA low power sets every line below

* cascode leg
MNM5 vbpf ng0 vss vss sg13_lv_nmos w=2u l=1u ng=1 ; 5 uA fixed, so the folding node does not fall to 0.1 V in low-power mode
MPF vbpf vbpf vdd vdd sg13_lv_pmos w=1u l=1u ng=1 ; fixed master
MPC vbnc vbpf vdd vdd sg13_lv_pmos w=1u l=1u ng=1 ; 5 uA into the cascode stack in both modes

* PMOS legs
MPA vbn vbp0 vdd vdd sg13_lv_pmos w=1u l=1u ng=1 ; 5 uA into the sink diode
MPD vb2 vbp0 vdd vdd sg13_lv_pmos w=1u l=1u ng=1 ; 5 uA into the Mc diode

* NMOS diodes
MNB vbn vbn vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ; unit of M3 and M4 (12 units, 60 uA)
MNC vbnc vbnc mc vss sg13_lv_nmos w=1.667u l=0.13u ng=1 ; replica of M5 at its current density
MNC2 mc vbnc vss vss sg13_lv_nmos w=0.3u l=1u ng=1 ; narrow triode foot that holds the folding node near 0.17 V in fast mode
MND vb2 vb2 vss vss sg13_lv_nmos w=1.9u l=0.4u ng=1 ; reference of Mc1 and Mc2 and of CMFB2: at vb2 Mc1 (10.5 times this diode) draws about 70 uA at its higher drain voltage, the I9 - I15 that the class AB branch leaves, so ctl2 - vb2 stays within 15 mV

* NMOS legs
MNE vbpt vbn vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ; 5 uA from the tail diode
MNF vbpl vbn vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ; 5 uA from the load diode
MNG vref1 vbn vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ; 5 uA from the replica

* PMOS diodes
MPT vbpt vbpt vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 ; unit of the tail (MT1 8 units, MT2 4 units)
MPL vbpl vbpl vdd vdd sg13_lv_pmos w=4u l=2u ng=1 ; unit of M7 and M8 (6 units, 30 uA)
MPR vref1 vref1 vdd vdd sg13_lv_pmos w=2u l=0.3u ng=1 ; replica of M9 at a thirtieth, its Vsg sets the o1 level

* first-stage replica: a quarter of one half of the folded cascode, with its
* MT2 gate closed on its own o1 so that vb1 is the ctl1 that balances the
* stage, and CMFB1 then holds o1 at vref1 at every corner and mode
MRT1 rt vbpt vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 ; an eighth of MT1, the replica carries half a tail
MRT2 rt vb1 vdd vdd sg13_lv_pmos w=0.8u l=0.5u ng=1 ; a tenth of MT2, its gate is the servoed vb1; trimmed from an eighth so that ctl1 - vb1 stays within 25 mV at the four corners in both modes
MRI rf vss rt vdd sg13_lv_pmos w=12u l=0.2u ng=2 ; a quarter of M1, gate at the input common mode, body on vdd as M1
MRS rf vbn vss vss sg13_lv_nmos w=6.1u l=0.5u ng=1 ; a quarter of M3, 2% wide to centre ctl1 - vb1 over the corners
MRC vb1 vbnc rf vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ; a quarter of M5
MRL vb1 vbpl vdd vdd sg13_lv_pmos w=6u l=2u ng=1 ; a quarter of M7, its drain is the replica o1
CR1 vb1 vss cap_cmim w=18.3u l=18.3u ; 0.5 pF, dominant pole of the replica loop near 20 MHz and a reservoir for the CMFB1 refresh

* input common-mode reference vcmi, 0.15 V above vss
* The summing nodes fall about 60 mV below their p1 level in p2. Reset to vss,
* they would forward-bias the drain junctions of the vcmi switches, which at
* 125 C drift the held phase by 0.1 % in a microsecond. A follower holds vcmi
* at the drop of a 60 kohm resistor, from fixed legs that do not follow the mode.
MPG vgf vbpf vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 ; 2.5 uA from the fixed master
MNG2 vgf vgf vrc vss sg13_lv_nmos w=2u l=0.5u ng=1 ; replica of the follower at its current density
RCM vrc vss vss rppd w=0.5u l=115u ; 60 kohm, sets vcmi near 0.15 V
MNFL vdd vgf vcmi vss sg13_lv_nmos w=2u l=0.5u ng=1 ; follower, sources the summing-node charge each p1
MNSK vcmi ng0 vss vss sg13_lv_nmos w=1u l=1u ng=1 ; 2.5 uA bias of the follower, off asleep with ng0
CCM vcmi vss cap_cmim w=25.8u l=25.8u ; 1 pF reservoir: sharing the 0.2 pC that the summing nodes take in each p1 drops vcmi by under 50 mV before the follower restores it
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
* Leave vb2 without a pull. MPD already starves its diode asleep, and a rail there
* would drain the held CMFB2 plates through the open refresh switches.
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
