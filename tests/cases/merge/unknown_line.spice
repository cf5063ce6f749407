* A resistor, which a capacitance-only extraction never writes
.subckt pair outp outn inp inn tail vdd vss
X0 outp inp tail vdd sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.2u
R0 outp vss 100
.ends
