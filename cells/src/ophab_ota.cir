* OPHAB OTA
.subckt ophab_ota inp inn outp outn o1p o1n ctl1 ctl2 vbpt vbn vbnc vbpl pdab vdd vss

* input pair
M1 fn inp tail vdd sg13_lv_pmos w=48u l=0.2u ng=8 ; 30 uA at 0.6 uA/um keeps the pair near weak inversion, gm 0.66 mS fast at tt with its gates at vcmi (0.22 V, bias_op testbench)
M2 fp inn tail vdd sg13_lv_pmos w=48u l=0.2u ng=8 ; matched to M1, body on vdd so that body effect lifts the tail above the folding node at ff_hot
MD1 tail vdd vdd vdd sg13_lv_pmos w=6u l=0.2u ng=1 ; end finger of the drawn pair array, held off so that the outer M1 and M2 fingers see a gate beside them
MD2 tail vdd vdd vdd sg13_lv_pmos w=6u l=0.2u ng=1 ; the other end finger

* tail
MT1 tail vbpt vdd vdd sg13_lv_pmos w=16u l=0.5u ng=8 ; fixed 40 uA, 8 fingers of the bias diode, reads 0.99 and 1.06 of it (fast and low power) at tt, 0.89 and 0.93 at ss_cold (bias_op testbench)
MT2 tail ctl1 vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 ; 20 uA steered by CMFB1, a third of the tail keeps the CM loop below the folding pole

* folding sinks
M3 fn vbn vss vss sg13_lv_nmos w=24u l=0.5u ng=12 ; 60 uA, 12 fingers of the 2 um bias diode, reads 1.01 and 1.06 of it (fast and low power) at tt, 0.96 and 0.99 at ss_cold; the folding node sits 65 and 145 mV above its Vdsat at tt, 43 and 113 mV at ss_cold, the least of the four corners (bias_op testbench)
M4 fp vbn vss vss sg13_lv_nmos w=24u l=0.5u ng=12 ; matched to M3

* cascodes
M5 o1n vbnc fn vss sg13_lv_nmos w=10u l=0.13u ng=2 ; 30 uA, short for a folding-node pole above 1 GHz, reads 0.98 and 1.03 of it at tt
M6 o1p vbnc fp vss sg13_lv_nmos w=10u l=0.13u ng=2 ; matched to M5

* loads
M7 o1n vbpl vdd vdd sg13_lv_pmos w=24u l=2u ng=12 ; 30 uA, long for about 600 kohm at o1 since the loads are not cascoded, 2 um fingers of the bias diode, reads 0.98 and 1.03 of it at tt, 0.93 and 0.96 at ss_cold
M8 o1p vbpl vdd vdd sg13_lv_pmos w=24u l=2u ng=12 ; matched to M7

* class AB drivers
M9 outp o1n vdd vdd sg13_lv_pmos w=60u l=0.3u ng=30 ; 150 uA when o1 sits at vref1, 30 fingers of the 2 um replica in the bias cell, reads 1.01 and 1.08 of it at tt, 0.93 and 0.97 at ss_cold (bias_op testbench)
M10 outn o1p vdd vdd sg13_lv_pmos w=60u l=0.3u ng=30 ; matched to M9
M11 m13 o1p vdd vdd sg13_lv_pmos w=12u l=0.3u ng=6 ; 30 uA, a fifth of M9, feeds the active mirror from the opposite o1, reads 1.04 and 1.14 of it at tt
M12 m14 o1n vdd vdd sg13_lv_pmos w=12u l=0.3u ng=6 ; matched to M11
M13 m13 m13 vss vss sg13_lv_nmos w=8u l=0.4u ng=4 ; mirror diode, long so its Vds step to the output costs little current ratio
M14 m14 m14 vss vss sg13_lv_nmos w=8u l=0.4u ng=4 ; matched to M13
M15 outp m13 vss vss sg13_lv_nmos w=20u l=0.4u ng=10 ; gain-scaled by 2.5, the output sits 0.2 V above the diode and draws about 15% more, so I9 - I15 is the standing current of Mc1 and the output common mode lands on vcmo
M16 outn m14 vss vss sg13_lv_nmos w=20u l=0.4u ng=10 ; matched to M15

* second-stage CM devices
Mc1 outp ctl2 vss vss sg13_lv_nmos w=20u l=0.4u ng=5 ; 61 uA fast and 12.5 uA low power at tt (bias_op testbench), 5.0 and 4.7 sigma of its mismatch spread in low-power mode at tt and ss_cold (branch-current spread record), the standing current of design review R9
Mc2 outn ctl2 vss vss sg13_lv_nmos w=20u l=0.4u ng=5 ; matched to Mc1

* Ahuja compensation
Cc1 fn outp cap_cmim w=18u l=18u ; 0.49 pF to the folding node of the half whose o1 drives M9, crossover near 60 MHz at beta 0.31
Cc2 fp outn cap_cmim w=18u l=18u ; matched to Cc1

* power-down clamps
MPD1 o1n pdab vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; pulls o1 to vdd asleep so the class AB devices carry no current
MPD2 o1p pdab vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; matched to MPD1

.ends
