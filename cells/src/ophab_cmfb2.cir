* OPHAB second-stage CMFB
.subckt ophab_cmfb2 outp outn ctl2 vcmo vb2 cmr cmrb cmx cmxb vdd vss

* sense capacitors
CS2P outp ctl2 cap_cmim w=8.1u l=8.1u ; 100 fF, part of the 1.7 pF effective load per side
CS2N outn ctl2 cap_cmim w=8.1u l=8.1u ; matched to CS2P

* refresh capacitors
CR2P ap bp cap_cmim w=8.1u l=8.1u ; 100 fF, half of the error is taken each phase and the switch charge is diluted
CR2N an bn cap_cmim w=8.1u l=8.1u ; matched to CR2P

* refresh from the references in p1
MR1N ap gr vcmo vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; refresh switch to vcmo
MR1P ap cmrb vcmo vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; PMOS half, carries the upper end of the range where the boosted NMOS fades
MR2N bp gr vb2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; NMOS alone, because its boosted gate covers the vb2 range and a PMOS half would leak the held charge into vb2 asleep
MR3N an gr vcmo vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; matched
MR3P an cmrb vcmo vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; PMOS half
MR4N bn gr vb2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; matched

* share with the sense capacitors in p2 and asleep
MR5N ap gx outp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; closed while asleep, so the refresh charge sits across the sense capacitor
MR5P ap cmxb outp vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; PMOS half
MR6N bp gx ctl2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; matched
MR6P bp cmxb ctl2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; PMOS half
MR7N an gx outn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; matched
MR7P an cmxb outn vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; PMOS half
MR8N bn gx ctl2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; matched
MR8P bn cmxb ctl2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; PMOS half

* charge cancellation on the control node
MD1N ctl2 cmxb ctl2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; dummy of half the two control-side NMOS, takes back their channel charge as cmx opens
MD1P ctl2 cmx ctl2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; dummy of half the two control-side PMOS

* charge cancellation on the reference-side plates
MD2N bp cmrb bp vss sg13_lv_nmos w=0.25u l=0.13u ng=1 ; half-size dummy on the reference-side plate, whose charge would reach the control node in p2
MD3N bn cmrb bn vss sg13_lv_nmos w=0.25u l=0.13u ng=1 ; matched to MD2N

* boost the refresh gates
* Each NMOS gate line rides about vdd above vb2 while on, as the gate of ophab_bsw rides above
* its input. The terminals stay near vb2 or above it, so the oxide sees about vdd, except on the
* output side while the outputs slew below vb2. The PMOS halves stay on the plain clocks.
MBR1 cbr gr vb2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; ties the boost bottom plate to vb2 while on
MBR2 cbr cmrb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; clears the bottom plate while off
MBR3 vdd gr ctr ctr sg13_lv_pmos w=0.5u l=0.13u ng=1 ; recharges the boost capacitor while off, well on ctr
MBR4 gr pgr ctr ctr sg13_lv_pmos w=1u l=0.13u ng=1 ; passes ctr to the gate line
MBR5 pgr cmr vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; holds MBR4 off while off
MBR6 pgr cmr cbr vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; starts MBR4 at turn-on
MBR7 pgr gr cbr vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; holds pgr at the bottom plate, so MBR4 sees only vdd
MBR8 gr vdd mr vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; cascode, keeps MBR9 within vdd while the gate is boosted
MBR9 mr cmrb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; pulls the gate line to vss while off
CBR ctr cbr cap_cmim w=8.1u l=8.1u ; 100 fF, about eight times the gate line

* boost the share gates
MBX1 cbx gx vb2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; ties the boost bottom plate to vb2 while on
MBX2 cbx cmxb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; clears the bottom plate while off
MBX3 vdd gx ctx ctx sg13_lv_pmos w=0.5u l=0.13u ng=1 ; recharges the boost capacitor while off, well on ctx
MBX4 gx pgx ctx ctx sg13_lv_pmos w=1u l=0.13u ng=1 ; passes ctx to the gate line
MBX5 pgx cmx vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; holds MBX4 off while off
MBX6 pgx cmx cbx vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; starts MBX4 at turn-on
MBX7 pgx gx cbx vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; holds pgx at the bottom plate
MBX8 gx vdd mx vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; cascode of MBX9
MBX9 mx cmxb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; pulls the gate line to vss while off
CBX ctx cbx cap_cmim w=8.1u l=8.1u ; 100 fF, matched to CBR

* estimated wire loads
CW1 ctl2 vss wire c=3f ; control route to the OTA
CW2 ap vss wire c=1f ; refresh plate
CW3 bp vss wire c=1f ; refresh plate
CW4 an vss wire c=1f ; refresh plate
CW5 bn vss wire c=1f ; refresh plate
CW6 gr vss wire c=2f ; boosted gate line
CW7 gx vss wire c=2f ; boosted gate line
CW8 ctr vss wire c=1f ; boost top plate
CW9 ctx vss wire c=1f ; boost top plate
CW10 cbr vss wire c=1f ; boost bottom plate
CW11 cbx vss wire c=1f ; boost bottom plate
.ends
