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
iramp vdda  vramp 13.7n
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
echo "ith_na = $&ith_na"
let vnode_ib_vth = v(ib_vth)[length(vthtop)-1]
echo "v_ib_vth = $&vnode_ib_vth"
meas tran vbefore find v(vinj) at=4.5u
meas tran vafter  find v(vinj) at=6u
let inj_uv = (vafter - vbefore)*1e6
echo "inj_uv = $&inj_uv"
meas tran ilk avg i(vlk) from=20u to=55u
let leak_pa = -ilk*1e12
echo "leak_pa = $&leak_pa"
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
.endc
.end
