* An extraction that lost the port tail
.subckt pair outp outn inp inn vdd vss
X0 outp inp outn vdd sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.2u
.ends
