* Wiring capacitors and a MIM capacitor beside one device
.subckt pair outp outn inp inn tail vdd vss
X0 outp inp tail vdd sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.2u
X1 outp outn cap_cmim l=18u w=18u
C0 outp vss 1.5f
C1 outn vss 2.5e-15
C2 inp inn 0
C3 tail vdd 12.25a $ **FLOATING
.ends
