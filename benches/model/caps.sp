OPHAB model capacitors
.include @header@

* each capacitor of the stage, driven at 1 MHz
vcs cs 0 dc 0 ac 1
xcs cs 0 cap_cmim w=@cs_w@ l=@cs_l@
vcf cf 0 dc 0 ac 1
xcf cf 0 cap_cmim w=@cf_w@ l=@cf_l@
vcload cload 0 dc 0 ac 1
xcload cload 0 cap_cmim w=@cload_w@ l=@cload_l@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 1 1meg 1meg
let cs = real(-imag(i(vcs))/(2*pi*real(frequency)))
let cf = real(-imag(i(vcf))/(2*pi*real(frequency)))
let cload = real(-imag(i(vcload))/(2*pi*real(frequency)))
print cs cf cload > caps.txt
.endc
.end
