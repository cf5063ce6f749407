* OPHAB loop bench analyses

.control
set wr_singlescale
set wr_vecnames

* put the transient on a 1 ns grid, so a node's value at t ns is its element t
linearize
set transient = $curplot

* record the clocked state at the end of the last p2 and the last p1
* The values take other names here, since a vector named as a node would hide it.
let t_o1p = v(o1p)[$p2_index]
let t_o1n = v(o1n)[$p2_index]
let t_voutp = v(voutp)[$p2_index]
let t_voutn = v(voutn)[$p2_index]
let t_ctl1 = v(ctl1o)[$p2_index]
let t_ctl2 = v(ctl2o)[$p2_index]
let t_p2d = v(xdut.p2d)[$p2_index]
let t_cmx = v(xdut.cmx)[$p2_index]
let t_modeq = v(xdut.modeq)[$p2_index]
echo o1p = $&t_o1p > loop_tran.txt
echo o1n = $&t_o1n >> loop_tran.txt
echo voutp = $&t_voutp >> loop_tran.txt
echo voutn = $&t_voutn >> loop_tran.txt
echo ctl1 = $&t_ctl1 >> loop_tran.txt
echo ctl2 = $&t_ctl2 >> loop_tran.txt
echo p2d = $&t_p2d >> loop_tran.txt
echo cmx = $&t_cmx >> loop_tran.txt
echo modeq = $&t_modeq >> loop_tran.txt
let t_o1p = v(o1p)[$p1_index]
let t_o1n = v(o1n)[$p1_index]
let t_voutp = v(voutp)[$p1_index]
let t_voutn = v(voutn)[$p1_index]
let t_ctl1 = v(ctl1o)[$p1_index]
let t_ctl2 = v(ctl2o)[$p1_index]
let t_p1d = v(xdut.p1d)[$p1_index]
let t_cmr = v(xdut.cmr)[$p1_index]
let t_modeq = v(xdut.modeq)[$p1_index]
echo o1p = $&t_o1p > loop_tran_p1.txt
echo o1n = $&t_o1n >> loop_tran_p1.txt
echo voutp = $&t_voutp >> loop_tran_p1.txt
echo voutn = $&t_voutn >> loop_tran_p1.txt
echo ctl1 = $&t_ctl1 >> loop_tran_p1.txt
echo ctl2 = $&t_ctl2 >> loop_tran_p1.txt
echo p1d = $&t_p1d >> loop_tran_p1.txt
echo cmr = $&t_cmr >> loop_tran_p1.txt
echo modeq = $&t_modeq >> loop_tran_p1.txt

* the CMFB offsets that the switch charge leaves, held in each operating point
let t_cm1 = (v(o1p) + v(o1n))/2 - (v(vref1) - v(vb1)) - v(ctl1o)
let t_cm2 = (v(voutp) + v(voutn))/2 - (v(vcmo) - v(vb2)) - v(ctl2o)
let off1_p2 = t_cm1[$p2_index]
let off2_p2 = t_cm2[$p2_index]
let off1_p1 = t_cm1[$p1_index]
let off2_p1 = t_cm2[$p1_index]

* the charge that the offset leaves on Cf at the end of the last p2
let t_fp = v(voutp) - v(vcmo) + v(xdut.vcmi) - v(xn)
let t_fn = v(voutn) - v(vcmo) + v(xdut.vcmi) - v(xp)
let offfp_p2 = t_fp[$p2_index]
let offfn_p2 = t_fn[$p2_index]

* hold p2 for the operating point, seeded from the end of the last p2
let index = 1
foreach node $seeds
  let seed = v($node)[$p2_index]
  alterparam seed$&index = $&seed
  let index = index + 1
end
alterparam hold_r = 1e6
alterparam hold_r2 = 1e6
alterparam hold_rm = 100
alterparam hold_l = 1e12
alterparam held_p2 = 1
alterparam held_pd = 0
reset
alter @vhold1off[dc] = $&off1_p2
alter @vhold2off[dc] = $&off2_p2
alter @vholdfpoff[dc] = $&offfp_p2
alter @vholdfnoff[dc] = $&offfn_p2
save all
op
let o1p = v(o1p)
let o1n = v(o1n)
let voutp = v(voutp)
let voutn = v(voutn)
let ctl1 = v(ctl1o)
let ctl2 = v(ctl2o)
let p2d = v(xdut.p2d)
let cmx = v(xdut.cmx)
let modeq = v(xdut.modeq)
print o1p o1n voutp voutn ctl1 ctl2 p2d cmx modeq > loop_op.txt

* differential loop, voltage then current injected
* Every sweep starts a decade under the differential loop's first pole, because
* open-switch leakage shunts the loops below about 10 kHz at 125 C. gain_db is
* read there. The common-mode sweeps start as low, so that a loop whose phase
* turns at low frequency shows its DC phase to the measurement.
alter @vinjp[acmag] = 0.5
alter @vinjn[acmag] = 0.5
alter @vinjn[acphase] = 180
ac dec 20 $sweep_start 10g
let va = v(xp) - v(xn)
let vb = v(gp) - v(gn)
let iv = i(vinjp) - i(vinjn)
wrdata loop_dm_v.txt va vb iv
let vout = v(voutp) - v(voutn)
let vgate = vb
wrdata loop_ol.txt vout vgate
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
alter @iinjp[acmag] = 0.5
alter @iinjn[acmag] = 0.5
alter @iinjn[acphase] = 180
ac dec 20 $sweep_start 10g
let va = v(xp) - v(xn)
let vb = v(gp) - v(gn)
let iv = i(vinjp) - i(vinjn)
wrdata loop_dm_i.txt va vb iv
alter @iinjp[acmag] = 0
alter @iinjn[acmag] = 0

* first-stage common-mode loop
alter @vinj1[acmag] = 1
ac dec 20 $sweep_start 10g
let va = v(ctl1o)
let vb = v(ctl1i)
let iv = i(vinj1)
wrdata loop_cm1_v.txt va vb iv
alter @vinj1[acmag] = 0
alter @iinj1[acmag] = 1
ac dec 20 $sweep_start 10g
let va = v(ctl1o)
let vb = v(ctl1i)
let iv = i(vinj1)
wrdata loop_cm1_i.txt va vb iv
alter @iinj1[acmag] = 0

* second-stage common-mode loop
alter @vinj2[acmag] = 1
ac dec 20 $sweep_start 10g
let va = v(ctl2o)
let vb = v(ctl2i)
let iv = i(vinj2)
wrdata loop_cm2_v.txt va vb iv
alter @vinj2[acmag] = 0
alter @iinj2[acmag] = 1
ac dec 20 $sweep_start 10g
let va = v(ctl2o)
let vb = v(ctl2i)
let iv = i(vinj2)
wrdata loop_cm2_i.txt va vb iv
alter @iinj2[acmag] = 0

* hold p1 for the operating point, seeded from the end of the last p1
* In p1 the outputs drive only Cf and the CMFB2 sense capacitors, so CM2
* crosses over higher than in p2.
setplot $transient
let index = 1
foreach node $seeds
  let seed = v($node)[$p1_index]
  alterparam seed$&index = $&seed
  let index = index + 1
end
alterparam hold_r2 = 1e15
alterparam hold_r1 = 1e6
alterparam held_p1 = 1
alterparam held_p2 = 0
reset
alter @vhold1off[dc] = $&off1_p1
alter @vhold2off[dc] = $&off2_p1
save all
op
let o1p = v(o1p)
let o1n = v(o1n)
let voutp = v(voutp)
let voutn = v(voutn)
let ctl1 = v(ctl1o)
let ctl2 = v(ctl2o)
let p1d = v(xdut.p1d)
let cmr = v(xdut.cmr)
let modeq = v(xdut.modeq)
print o1p o1n voutp voutn ctl1 ctl2 p1d cmr modeq > loop_op_p1.txt

* both common-mode loops in p1
alter @vinj1[acmag] = 1
ac dec 20 $sweep_start 10g
let va = v(ctl1o)
let vb = v(ctl1i)
let iv = i(vinj1)
wrdata loop_cm1_p1_v.txt va vb iv
alter @vinj1[acmag] = 0
alter @iinj1[acmag] = 1
ac dec 20 $sweep_start 10g
let va = v(ctl1o)
let vb = v(ctl1i)
let iv = i(vinj1)
wrdata loop_cm1_p1_i.txt va vb iv
alter @iinj1[acmag] = 0
alter @vinj2[acmag] = 1
ac dec 20 $sweep_start 10g
let va = v(ctl2o)
let vb = v(ctl2i)
let iv = i(vinj2)
wrdata loop_cm2_p1_v.txt va vb iv
alter @vinj2[acmag] = 0
alter @iinj2[acmag] = 1
ac dec 20 $sweep_start 10g
let va = v(ctl2o)
let vb = v(ctl2i)
let iv = i(vinj2)
wrdata loop_cm2_p1_i.txt va vb iv
.endc
