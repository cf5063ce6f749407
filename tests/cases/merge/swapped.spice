* Two fingers of one device with drain and source swapped
.subckt pair outp outn inp inn tail vdd vss
X0 outp inp tail vdd sg13_lv_pmos ad=0.38p pd=2.38u as=0.5p ps=3u w=2u l=0.2u
X1 tail inp outp vdd sg13_lv_pmos ad=0.6p pd=3.2u as=0.4p ps=2.4u w=2u l=0.2u
.ends
