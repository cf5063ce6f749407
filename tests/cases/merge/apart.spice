* Fingers that differ in l, gate, drain or bulk
.subckt pair outp outn inp inn tail vdd vss
X0 outp inp tail vdd sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.2u
X1 outp inp tail vdd sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.3u
X2 outp inn tail vdd sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.2u
X3 outn inp tail vdd sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.2u
X4 outp inp tail vss sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.2u
X5 outp inp tail vdd sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.2u
.ends
