* recip testbench
.param vdd=1.2
.param rsh=1g
.csparam vnom={vdd}
.csparam rshunt={rsh}

.include circuits/recip.sp

* ----------------------------------------------------------------------------
* Supply and enable
* ----------------------------------------------------------------------------
vdda vdda  0 {vdd}
ven  en_s  0 dc {vdd} pulse(0 {vdd} 1u 2n 2n 1 2)
venb enb_s 0 dc 0     pulse({vdd} 0 1u 2n 2n 1 2)
ren  en_s  en  1k
renb enb_s enb 1k

* ----------------------------------------------------------------------------
* Bias sinks
* ----------------------------------------------------------------------------
* Ia/4 follows the PTAT law at the simulation temperature.
bia   ia      0  i = 2*8.617333e-5*(temper+273.15)*ln(100)/(13*25e3)/4
rsia  ia      0  {rsh}
ir1   ib_rcp1 0  100n
rsr1  ib_rcp1 0  {rsh}
ir2   ib_rcp2 0  100n
rsr2  ib_rcp2 0  {rsh}

* temperature probe
btp tprobe 0 v = temper

* ramp node
vload ib 0 0.15

xdut vdda 0 en enb ia ib_rcp1 ib_rcp2 ib recip

.control
set num_threads=1
save i(vload) i(vdda) ia ib_rcp1 ib_rcp2 tprobe

* ----------------------------------------------------------------------------
* Wake-up and operating point
* ----------------------------------------------------------------------------
tran 5n 30u
let ib   = i(vload)
let last = length(ib) - 1
* Trapezoidal integration rings from step to step on the current of the
* ideal ramp-node source, so adjacent points are averaged before the search.
let ibs  = ib
let k = 1
while k < last
  let ibs[k] = (ib[k-1] + 2*ib[k] + ib[k+1])/4
  let k = k + 1
end
let ibs[last] = (ib[last-1] + ib[last])/2
let ibf  = ibs[last]
let err  = abs(ibs/ibf - 1)
meas tran tsettle when err=0.005 cross=last
if tsettle > 1u
  let settle_us = (tsettle - 1u)*1e6
  echo "settle_us = $&settle_us"
else
  echo "settle_us failed"
end
meas tran isleep avg i(vdda) from=0.5u to=0.95u
meas tran ibsleep avg i(vload) from=0.5u to=0.95u
let idd_sleep_na = -isleep*1e9
let ib_sleep_na  = ibsleep*1e9
let idd_na       = -i(vdda)[last]*1e9
let ib_na        = ibf*1e9

let vnode_ia = v(ia)[last]
let vnode_r1 = v(ib_rcp1)[last]
let vnode_r2 = v(ib_rcp2)[last]
echo "ib_na = $&ib_na"
echo "idd_na = $&idd_na"
echo "idd_sleep_na = $&idd_sleep_na"
echo "ib_sleep_na = $&ib_sleep_na"
echo "v_ia = $&vnode_ia"
echo "v_rcp1 = $&vnode_r1"
echo "v_rcp2 = $&vnode_r2"

* ----------------------------------------------------------------------------
* Product error
* ----------------------------------------------------------------------------
op
let vt      = 8.617333e-5*(v(tprobe) + 273.15)
let ia4     = 2*vt*ln(100)/(13*25e3)/4
let ia4_del = ia4 + v(ia)/rshunt
let ir1_del = 100n + v(ib_rcp1)/rshunt
let ir2_del = 100n + v(ib_rcp2)/rshunt
let ib0     = i(vload)
let ia4_na  = ia4*1e9
let prod_err_nom_pct = (ib0*ia4/(100n*100n) - 1)*100
let prod_err_pct     = (ib0*ia4_del/(ir1_del*ir2_del) - 1)*100
let loop_product = ib0*ia4_del/(ir1_del*ir2_del)
echo "ia4_na = $&ia4_na"
echo "loop_product = $&loop_product"
echo "prod_err_pct = $&prod_err_pct"
echo "prod_err_nom_pct = $&prod_err_nom_pct"

* ----------------------------------------------------------------------------
* Leakage by node
* ----------------------------------------------------------------------------
* Device currents other than the channel current, into each node, in pA.
* The PSP outputs of a PMOS count current out of a terminal as positive, and
* those of an NMOS count current into a terminal as positive. The channel of
* an off clamp counts as leakage.
let ida  = @n.xdut.xa.nsg13_lv_pmos[ide]  - @n.xdut.xa.nsg13_lv_pmos[ids]
let idb  = @n.xdut.xb.nsg13_lv_pmos[ide]  - @n.xdut.xb.nsg13_lv_pmos[ids]
let idc  = @n.xdut.xc.nsg13_lv_pmos[ide]  - @n.xdut.xc.nsg13_lv_pmos[ids]
let idd  = @n.xdut.xd.nsg13_lv_pmos[ide]  - @n.xdut.xd.nsg13_lv_pmos[ids]
let idf  = @n.xdut.xf.nsg13_lv_pmos[ide]  - @n.xdut.xf.nsg13_lv_pmos[ids]
let idcc = @n.xdut.xcc.nsg13_lv_pmos[ide] - @n.xdut.xcc.nsg13_lv_pmos[ids]
let idcs = @n.xdut.xcas.nsg13_lv_pmos[ide] - @n.xdut.xcas.nsg13_lv_pmos[ids]
let idhv = @n.xdut.xhv.nsg13_hv_pmos[ide] - @n.xdut.xhv.nsg13_hv_pmos[ids]
let isa  = @n.xdut.xa.nsg13_lv_pmos[ise]  + @n.xdut.xa.nsg13_lv_pmos[ids]  + @n.xdut.xa.nsg13_lv_pmos[ibe]
let isb  = @n.xdut.xb.nsg13_lv_pmos[ise]  + @n.xdut.xb.nsg13_lv_pmos[ids]  + @n.xdut.xb.nsg13_lv_pmos[ibe]
let isc  = @n.xdut.xc.nsg13_lv_pmos[ise]  + @n.xdut.xc.nsg13_lv_pmos[ids]  + @n.xdut.xc.nsg13_lv_pmos[ibe]
let isd  = @n.xdut.xd.nsg13_lv_pmos[ise]  + @n.xdut.xd.nsg13_lv_pmos[ids]  + @n.xdut.xd.nsg13_lv_pmos[ibe]
let iscc = @n.xdut.xcc.nsg13_lv_pmos[ise] + @n.xdut.xcc.nsg13_lv_pmos[ids] + @n.xdut.xcc.nsg13_lv_pmos[ibe]
let iscs = @n.xdut.xcas.nsg13_lv_pmos[ise] + @n.xdut.xcas.nsg13_lv_pmos[ids] + @n.xdut.xcas.nsg13_lv_pmos[ibe]
let ishv = @n.xdut.xhv.nsg13_hv_pmos[ise] + @n.xdut.xhv.nsg13_hv_pmos[ids] + @n.xdut.xhv.nsg13_hv_pmos[ibe]
let iga  = @n.xdut.xa.nsg13_lv_pmos[ige]
let igb  = @n.xdut.xb.nsg13_lv_pmos[ige]
let igc  = @n.xdut.xc.nsg13_lv_pmos[ige]
let igd  = @n.xdut.xd.nsg13_lv_pmos[ige]
let igf  = @n.xdut.xf.nsg13_lv_pmos[ige]
let igcc = @n.xdut.xcc.nsg13_lv_pmos[ige]
let igcs = @n.xdut.xcas.nsg13_lv_pmos[ige]
let leak_ia_pa   = (ida + iga + igc - @n.xdut.xclia.nsg13_hv_nmos[ide])*1e12
let leak_rcp2_pa = (idb + igb + igd - @n.xdut.xclr2.nsg13_hv_nmos[ide])*1e12
let leak_rcp1_pa = (idcc + igcc + igf + igcs - @n.xdut.xclr1.nsg13_hv_nmos[ide])*1e12
let leak_top_pa  = (isa + isb - @n.xdut.xcltop.nsg13_hv_nmos[ide])*1e12
let leak_mid_pa  = (isc + isd + idf - @n.xdut.xclmid.nsg13_hv_nmos[ide])*1e12
let leak_cdr_pa  = (idc + iscc)*1e12
let leak_out_pa  = (idd + iscs)*1e12
let leak_hs_pa   = (idcs + ishv)*1e12
let leak_ib_pa   = idhv*1e12
let leak_jc_pa   = idc*1e12
let leak_jd_pa   = idd*1e12
let sig_c_na     = @n.xdut.xc.nsg13_lv_pmos[ids]*1e9
let sig_d_na     = @n.xdut.xd.nsg13_lv_pmos[ids]*1e9
let leak_c_pct   = idc/@n.xdut.xc.nsg13_lv_pmos[ids]*100
let leak_d_pct   = idd/@n.xdut.xd.nsg13_lv_pmos[ids]*100
let leak_a_pct   = ida/@n.xdut.xa.nsg13_lv_pmos[ids]*100
let leak_b_pct   = idb/@n.xdut.xb.nsg13_lv_pmos[ids]*100
echo "leak_ia_pa = $&leak_ia_pa"
echo "leak_rcp2_pa = $&leak_rcp2_pa"
echo "leak_rcp1_pa = $&leak_rcp1_pa"
echo "leak_top_pa = $&leak_top_pa"
echo "leak_mid_pa = $&leak_mid_pa"
echo "leak_cdr_pa = $&leak_cdr_pa"
echo "leak_out_pa = $&leak_out_pa"
echo "leak_hs_pa = $&leak_hs_pa"
echo "leak_ib_pa = $&leak_ib_pa"
echo "leak_jc_pa = $&leak_jc_pa"
echo "leak_jd_pa = $&leak_jd_pa"
echo "sig_c_na = $&sig_c_na"
echo "sig_d_na = $&sig_d_na"
echo "leak_a_pct = $&leak_a_pct"
echo "leak_b_pct = $&leak_b_pct"
echo "leak_c_pct = $&leak_c_pct"
echo "leak_d_pct = $&leak_d_pct"

* ----------------------------------------------------------------------------
* Supply and ramp-node sensitivity
* ----------------------------------------------------------------------------
* Each operating point opens a new plot, so results are kept in variables.
alter vload dc=0
op
let tmp = i(vload)
set ib_r0 = $&tmp
alter vload dc=0.3
op
let tmp = i(vload)
let ib_vramp_pct = (tmp/$ib_r0 - 1)*100
echo "ib_vramp_pct = $&ib_vramp_pct"
alter vload dc=0.15

alter vdda dc=1.08
alter ven  dc=1.08
op
let tmp = i(vload)
set ib_lo = $&tmp
alter vdda dc=1.32
alter ven  dc=1.32
op
let tmp = i(vload)
let ib_vsup_pct = (tmp/$ib_lo - 1)*100
echo "ib_vsup_pct = $&ib_vsup_pct"

* sinks without shunts
alter rsia 1e15
alter rsr1 1e15
alter rsr2 1e15
alter vdda dc=1.08
alter ven  dc=1.08
op
let tmp = i(vload)
set ib_lo = $&tmp
alter vdda dc=1.32
alter ven  dc=1.32
op
let tmp = i(vload)
let ib_vsup_block_pct = (tmp/$ib_lo - 1)*100
echo "ib_vsup_block_pct = $&ib_vsup_block_pct"
alter vdda dc=$&vnom
alter ven  dc=$&vnom

* ----------------------------------------------------------------------------
* Trimmed residual
* ----------------------------------------------------------------------------
* T_ramp follows 1/Ib. A line through 25 and 105 C is removed and the
* departure at -40 and 125 C is given in kelvin. Sinks are ideal here.
foreach tc -40 25 105 125
  option temp=$tc
  op
  let tmp = 1/i(vload)
  set inv_$tc = $&tmp
  let tcheck = v(tprobe)
  echo "temperature check $&tcheck"
end
let slope = ($inv_105 - $inv_25)/80
let resid_m40_c = ($inv_-40 - $inv_25)/slope + 65
let resid_125_c = ($inv_125 - $inv_25)/slope - 100
let zero_k      = 25 - $inv_25/slope + 273.15
echo "resid_m40_c = $&resid_m40_c"
echo "resid_125_c = $&resid_125_c"
echo "zero_k = $&zero_k"
.endc
.end
