* A capacitor whose value is no number
.subckt pair outp outn inp inn tail vdd vss
X0 outp inp tail vdd sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.2u
C0 outp vss 1.5ff
.ends
