* itc testbench
.param vdd=1.2
.csparam vnom={vdd}

.include circuits/itc.sp

* ----------------------------------------------------------------------------
* Supply, enable and reset
* ----------------------------------------------------------------------------
vdda  vdda  0 {vdd}
een   en_s  0 vdda 0 1
venb  enb_s 0 0
ren   en_s  en  1k
renb  enb_s enb 1k
* reset released at 5 us
erst  rst_s 0 vdda 0 1
vrel  rel   0 pwl(0 1 5u 1 5.002u 0)
brst  rst_m 0 v = v(rst_s)*v(rel)
rrst  rst_m ramp_rst 1k

* ----------------------------------------------------------------------------
* Ramp current, threshold sink and string
* ----------------------------------------------------------------------------
iramp vdda  vramp 54.8n
rramp vramp 0     1g
ivth  ib_vth 0    100n
rvth  ib_vth 0    1g
rstr  vthtop 0    2.9meg

xdut vdda 0 en enb ramp_rst ib_vth vramp vthtop itc

* ----------------------------------------------------------------------------
* Charge injection, no ramp current
* ----------------------------------------------------------------------------
rinj  vinj 0 1g
xinj vdda 0 en enb ramp_rst ib_vth_i vinj vth_i itc
ivthi ib_vth_i 0 100n
rvthi vth_i 0 2.9meg

* ----------------------------------------------------------------------------
* Reset switch leakage, vramp held at 0.3 V with reset low
* ----------------------------------------------------------------------------
vlk   vlk 0 0.3
xlk  vdda 0 en enb 0 ib_vth_l vlk vth_l itc
ivthl ib_vth_l 0 100n
rvthl vth_l 0 2.9meg

.control
set num_threads=1
save vramp vinj vthtop i(vlk) ib_vth

* ----------------------------------------------------------------------------
* Ramp slope and threshold current
* ----------------------------------------------------------------------------
tran 10n 60u
meas tran v10 find v(vramp) at=15u
meas tran v50 find v(vramp) at=55u
let slope_mv_per_us = (v50 - v10)/40*1e3
echo "slope_mv_per_us = $&slope_mv_per_us"
meas tran vth_end find v(vthtop) at=55u
let ith_na = vth_end/2.9meg*1e9
meas tran vnode_vth find v(ib_vth) at=55u
let mirror_ratio = vth_end/2.9meg/(100n + vnode_vth/1g)
echo "ith_na = $&ith_na"
echo "mirror_ratio = $&mirror_ratio"
let vnode_ib_vth = v(ib_vth)[length(vthtop)-1]
echo "v_ib_vth = $&vnode_ib_vth"
meas tran vbefore find v(vinj) at=4.5u
meas tran vafter  find v(vinj) at=6u
let inj_uv = (vafter - vbefore)*1e6
echo "inj_uv = $&inj_uv"
meas tran ilk avg i(vlk) from=20u to=55u
let leak_pa = -ilk*1e12
echo "leak_pa = $&leak_pa"
* leakage into vramp by device, vramp held at 0.3 V with reset low
let lk_rst_pa = -@n.xlk.xrst.nsg13_hv_nmos[ide]*1e12
let lk_dum_pa = -(@n.xlk.xdum.nsg13_hv_nmos[ide] + @n.xlk.xdum.nsg13_hv_nmos[ise])*1e12
let lk_slp_pa = -@n.xlk.xslp.nsg13_hv_nmos[ide]*1e12
echo "lk_rst_pa = $&lk_rst_pa"
echo "lk_dum_pa = $&lk_dum_pa"
echo "lk_slp_pa = $&lk_slp_pa"
set inj_nom = $&inj_uv

* ----------------------------------------------------------------------------
* Supply dependence
* ----------------------------------------------------------------------------
alter vdda dc=1.08
tran 10n 8u
meas tran vth_lo find v(vthtop) at=7.5u
meas tran vb find v(vinj) at=4.5u
meas tran va find v(vinj) at=6u
let inj_lo = (va - vb)*1e6
set ith_lo = $&vth_lo
set inj_lo = $&inj_lo
alter vdda dc=1.32
tran 10n 8u
meas tran vth_hi find v(vthtop) at=7.5u
meas tran vb find v(vinj) at=4.5u
meas tran va find v(vinj) at=6u
let inj_hi = (va - vb)*1e6
let ith_vsup_pct = (vth_hi/$ith_lo - 1)*100
let inj_vsup_uv = inj_hi - $inj_lo
echo "ith_vsup_pct = $&ith_vsup_pct"
echo "inj_vsup_uv = $&inj_vsup_uv"

* mirror alone, without the sink's shunt
alter rvth 1e15
alter vdda dc=1.08
tran 10n 8u
meas tran vth_lo find v(vthtop) at=7.5u
set ith_lo = $&vth_lo
alter vdda dc=1.32
tran 10n 8u
meas tran vth_hi find v(vthtop) at=7.5u
let ith_vsup_block_pct = (vth_hi/$ith_lo - 1)*100
echo "ith_vsup_block_pct = $&ith_vsup_block_pct"
* ----------------------------------------------------------------------------
* Threshold residual over temperature
* ----------------------------------------------------------------------------
* The gain follows the mirror ratio. A line through 25 and 105 C is removed
* and the departure at 125 C is given in kelvin, as for recip. The sink's
* shunt was removed above, so the sink delivers exactly 100 nA.
alter vdda dc=$&vnom
foreach tc 25 105 125
  option temp=$tc
  op
  let tmp = v(vthtop)/2.9meg/100n
  set ratio_$tc = $&tmp
end
let ratio_line = $ratio_105 + ($ratio_105 - $ratio_25)/80*20
let mirror_resid_125_c = ($ratio_125/ratio_line - 1)*398.15
let mirror_ratio_25  = $ratio_25
let mirror_ratio_125 = $ratio_125
echo "mirror_ratio_25 = $&mirror_ratio_25"
echo "mirror_ratio_125 = $&mirror_ratio_125"
echo "mirror_resid_125_c = $&mirror_resid_125_c"
.endc
.end
