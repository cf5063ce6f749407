* OPHAB second-stage CMFB
.subckt ophab_cmfb2 outp outn ctl2 vcmo vb2 cmr cmrb cmx cmxb vdd vss

* sense capacitors
CS2P outp ctl2 cap_cmim w=8.1u l=8.1u ; 100 fF, part of the 1.7 pF effective load per side
CS2N outn ctl2 cap_cmim w=8.1u l=8.1u ; matched to CS2P

* refresh capacitors
CR2P ap bp cap_cmim w=8.1u l=8.1u ; 100 fF, half of the error is taken each phase and the switch charge is diluted
CR2N an bn cap_cmim w=8.1u l=8.1u ; matched to CR2P

* refresh from the references in p1
MR1N ap cmr vcmo vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; refresh switch to vcmo
MR1P ap cmrb vcmo vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; PMOS half; the gate is too slow for a fast p1 at ss_cold (make ron)
MR2N bp cmr vb2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; same size on every switch so the injected charge is common mode
MR2P bp cmrb vb2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; PMOS half
MR3N an cmr vcmo vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; matched
MR3P an cmrb vcmo vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; PMOS half
MR4N bn cmr vb2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; matched
MR4P bn cmrb vb2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; PMOS half

* share with the sense capacitors in p2 and asleep
MR5N ap cmx outp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; closed while asleep, so the refresh charge sits across the sense capacitor
MR5P ap cmxb outp vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; PMOS half
MR6N bp cmx ctl2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; matched
MR6P bp cmxb ctl2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; PMOS half
MR7N an cmx outn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; matched
MR7P an cmxb outn vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; PMOS half
MR8N bn cmx ctl2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; matched
MR8P bn cmxb ctl2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; PMOS half

* charge cancellation on the control node
MD1N ctl2 cmxb ctl2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; dummy of half the two control-side NMOS, takes back their channel charge as cmx opens
MD1P ctl2 cmx ctl2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; dummy of half the two control-side PMOS

MD2N bp cmrb bp vss sg13_lv_nmos w=0.25u l=0.13u ng=1 ; half-size dummy on the reference-side plate, whose charge would reach the control node in p2
MD2P bp cmr bp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; half-size dummy
MD3N bn cmrb bn vss sg13_lv_nmos w=0.25u l=0.13u ng=1 ; matched to MD2N
MD3P bn cmr bn vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; matched to MD2P
.ends
