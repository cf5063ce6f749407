* A MOS line with a node missing
.subckt pair outp outn inp inn tail vdd vss
X0 outp inp tail vdd sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.2u
X1 outp inp sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.2u
.ends
