ophab_bias block bench
.include build/netlist/ophab_ota.spice
.include build/netlist/ophab_bias.spice

* supply and reference
vvdd vdd 0 {vdd}
iref 0 iref 10u
vmode mode 0 {vdd}
vpda pda 0 0
vpdab pdab 0 {vdd}

xbias iref mode pda pdab vbpt vb1 vbn vbnc vbpl vref1 vb2 vcmo vcmi vb1 vcmi vdd 0 vclamp ophab_bias
xota inp inn outp outn o1p o1n ctl1 ctl2 vbpt vbn vbnc vbpl pdab vdd 0 ophab_ota

* Stand in for the clocked loops in this operating point only: the
* differential loop closed at beta 0.3 with the gates at vcmi, and each
* CMFB as its switched-capacitor law at DC, ctl - vb = level - reference.
* A CMFB stand-in with gain would hide the shift of o1 and of the class AB
* current that a mismatch of ctl1 against vb1 causes.
einp inp 0 vol='v(vcmi) - 0.15*(v(outp)-v(outn))'
einn inn 0 vol='v(vcmi) + 0.15*(v(outp)-v(outn))'
ecmfb1 ctl1 0 vol='max(0, min({vdd}, v(vb1) + (v(o1p)+v(o1n))/2 - v(vref1)))'
ecmfb2 ctl2 0 vol='max(0, min({vdd}, v(vb2) + (v(outp)+v(outn))/2 - v(vcmo)))'

.control
set num_threads=1

* read each leg against its design current, fast then low-power mode
foreach mode 1 0
  set name = fast
  let scale = 1
  let tail1 = 40u
  if $mode = 0
    alter vmode dc = 0
    set name = lp
    let scale = 0.25
    * MT1 carries a third of its fast-mode share here
    let tail1 = 40u/12
  end
  op
  let fold_$name = v(xota.fn)
  let tail_$name = v(xota.tail)
  let nb_$name = v(xbias.nb)
  let vbn_$name = v(vbn)
  let o1_$name = (v(o1p) + v(o1n))/2
  let ctl1_mv_$name = 1e3*(v(ctl1) - v(vb1))
  let ocm_$name = (v(outp) + v(outn))/2
  let ratio_mp0_$name = abs(@n.xbias.xmp0.nsg13_lv_pmos[ids]) / (10u*scale)
  let ratio_mnm5_$name = abs(@n.xbias.xmnm5.nsg13_lv_nmos[ids]) / 5u
  let ratio_mnb_$name = abs(@n.xbias.xmnb.nsg13_lv_nmos[ids]) / (5u*scale)
  let ratio_mne_$name = abs(@n.xbias.xmne.nsg13_lv_nmos[ids]) / (5u*scale)
  let ratio_mnf_$name = abs(@n.xbias.xmnf.nsg13_lv_nmos[ids]) / (5u*scale)
  let ratio_mng_$name = abs(@n.xbias.xmng.nsg13_lv_nmos[ids]) / (5u*scale)
  let ratio_mpd_$name = abs(@n.xbias.xmpd.nsg13_lv_pmos[ids]) / (5u*scale)
  let ratio_mt1_$name = abs(@n.xota.xmt1.nsg13_lv_pmos[ids]) / tail1
  let ratio_mt2_$name = abs(@n.xota.xmt2.nsg13_lv_pmos[ids]) / (60u*scale - tail1)
  let ratio_m3_$name = abs(@n.xota.xm3.nsg13_lv_nmos[ids]) / (60u*scale)
  let ratio_m5_$name = abs(@n.xota.xm5.nsg13_lv_nmos[ids]) / (30u*scale)
  let ratio_m7_$name = abs(@n.xota.xm7.nsg13_lv_pmos[ids]) / (30u*scale)
  let ratio_m9_$name = abs(@n.xota.xm9.nsg13_lv_pmos[ids]) / (150u*scale)
  let ratio_m11_$name = abs(@n.xota.xm11.nsg13_lv_pmos[ids]) / (30u*scale)
  let i9_ua_$name = 1e6*abs(@n.xota.xm9.nsg13_lv_pmos[ids])
  let imc1_ua_$name = 1e6*abs(@n.xota.xmc1.nsg13_lv_nmos[ids])
  let gm_m1_ms_$name = 1e3*@n.xota.xm1.nsg13_lv_pmos[gm]
  let vdsat_m3_$name = @n.xota.xm3.nsg13_lv_nmos[vdss]
  let idd_ua_$name = -1e6*i(vvdd)
  print fold_$name tail_$name nb_$name vbn_$name o1_$name ctl1_mv_$name ocm_$name
  print ratio_mp0_$name ratio_mnm5_$name ratio_mnb_$name ratio_mne_$name ratio_mnf_$name ratio_mng_$name ratio_mpd_$name
  print ratio_mt1_$name ratio_mt2_$name ratio_m3_$name ratio_m5_$name ratio_m7_$name ratio_m9_$name ratio_m11_$name
  print i9_ua_$name imc1_ua_$name idd_ua_$name gm_m1_ms_$name vdsat_m3_$name
end
.endc
.end
