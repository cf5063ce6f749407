# OPHAB second-stage CMFB layout

# The second-stage CMFB is the first-stage one with smaller capacitors
set cell ophab_cmfb2
set capw 8.1
set out_p outp
set out_n outn
set ctl ctl2
set ref vcmo
set bias vb2
set cap_names {CS2P CR2P CR2N CS2N}
set nmos_only {MR2 MR4}

source [file join [file dirname [info script]] ophab_cmfb1.tcl]
