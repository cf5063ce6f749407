* OPHAB first-stage CMFB
.subckt ophab_cmfb1 o1p o1n ctl1 vref1 vb1 cmr cmrb cmx cmxb vdd vss

* sense capacitors
CS1P o1p ctl1 cap_cmim w=11.5u l=11.5u ; 200 fF, enough charge that switch leakage at 125 C moves the held level by under 2 mV
CS1N o1n ctl1 cap_cmim w=11.5u l=11.5u ; matched to CS1P

* refresh capacitors
CR1P ap bp cap_cmim w=11.5u l=11.5u ; 200 fF, half of the error is taken each phase and the switch charge is diluted
CR1N an bn cap_cmim w=11.5u l=11.5u ; matched to CR1P

* refresh from the references in p1
MR1N ap cmr vref1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; refresh switch to the replica level
MR1P ap cmrb vref1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; PMOS half; the gate is too slow for a fast p1 at ss_cold (make ron)
MR2N bp cmr vb1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; same size on every switch so the injected charge is common mode
MR2P bp cmrb vb1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; PMOS half
MR3N an cmr vref1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; matched
MR3P an cmrb vref1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; PMOS half
MR4N bn cmr vb1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; matched
MR4P bn cmrb vb1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; PMOS half

* share with the sense capacitors in p2 and asleep
MR5N ap cmx o1p vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; closed while asleep, so the refresh charge sits across the sense capacitor
MR5P ap cmxb o1p vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; PMOS half
MR6N bp cmx ctl1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; matched
MR6P bp cmxb ctl1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; PMOS half
MR7N an cmx o1n vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; matched
MR7P an cmxb o1n vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; PMOS half
MR8N bn cmx ctl1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; matched
MR8P bn cmxb ctl1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; PMOS half

* charge cancellation on the control node
MD1N ctl1 cmxb ctl1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; dummy of half the two control-side NMOS, takes back their channel charge as cmx opens
MD1P ctl1 cmx ctl1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; dummy of half the two control-side PMOS

MD2N bp cmrb bp vss sg13_lv_nmos w=0.25u l=0.13u ng=1 ; half-size dummy on the reference-side plate, whose charge would reach the control node in p2
MD2P bp cmr bp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; half-size dummy
MD3N bn cmrb bn vss sg13_lv_nmos w=0.25u l=0.13u ng=1 ; matched to MD2N
MD3P bn cmr bn vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; matched to MD2P
.ends
