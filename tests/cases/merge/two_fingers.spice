* Two fingers of one device
.subckt pair outp outn inp inn tail vdd vss
X0 outp inp tail vdd sg13_lv_pmos ad=0.38p pd=2.38u as=0.5p ps=3u w=2u l=0.2u
X1 outp inp tail vdd sg13_lv_pmos ad=0.4p pd=2.4u as=0.6p ps=3.2u w=2u l=0.2u
C0 outp vss 1.5f
.ends
