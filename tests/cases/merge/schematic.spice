* Schematic of the merge cases
.subckt pair inp inn outp outn tail vdd vss
XM1 outp inp tail vdd sg13_lv_pmos w=4u l=0.2u ng=2 m=1
XM2 outn inn tail vdd sg13_lv_pmos w=4u l=0.2u ng=2 m=1
.ends
