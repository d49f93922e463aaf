Bias block testbench
* ============================================================================
* benches/bias.sp   output currents, compliance, wake-up and sleep current
* ============================================================================
.include circuits/bias.sp
.param vout=0.7

* supply and logic
vdd   vdda  0     pwl(0 {vdd} 1 {vdd})
vstep step  0     pwl(0 0 2u 0 2.002u 1)
vsel  sel   0     1
ben   enin  0     v=v(vdda)*v(step)*v(sel)
benb  enbin 0     v=v(vdda)*(1-v(step)*v(sel))
ren   enin  en    1k
renb  enbin enb   1k

* reference current
iref  0     irefn 100n
rref  irefn 0     1g
cref  irefn 0     1p

* output loads
vo1   o1    0     pwl(0 {vout} 1 {vout})
vo2   o2    0     pwl(0 {vout} 1 {vout})
vo3   o3    0     pwl(0 {vout} 1 {vout})
vo4   o4    0     pwl(0 {vout} 1 {vout})
vo5   o5    0     pwl(0 {vout} 1 {vout})
vo6   o6    0     pwl(0 {vout} 1 {vout})

xdut  vdda 0 en enb irefn o1 o2 o3 o4 o5 o6 bias

.control
set num_threads=1
save i(vdd) i(vo1) i(vo2) i(vo3) i(vo4) i(vo5) i(vo6) v(irefn) v(vdda)

* enabled, outputs at 0.7 V
tran 5n 12u
meas tran i1 avg i(vo1) from=11u to=12u
meas tran i2 avg i(vo2) from=11u to=12u
meas tran i3 avg i(vo3) from=11u to=12u
meas tran i4 avg i(vo4) from=11u to=12u
meas tran i5 avg i(vo5) from=11u to=12u
meas tran i6 avg i(vo6) from=11u to=12u
meas tran iavg avg i(vdd) from=11u to=12u
meas tran viref find v(irefn) at=12u
meas tran vddm find v(vdda) at=12u
let i_opamp_na = -1e9*i1
let i_vi_na = -1e9*i2
let i_comp_na = -1e9*i3
let i_vth_na = -1e9*i4
let i_rcp1_na = -1e9*i5
let i_rcp2_na = -1e9*i6
let idd_ua = -1e6*iavg
let viref_mv = 1000*viref

* settling from en, on 100 ns averages
* Trapezoidal integration leaves a point-to-point alternation on the source
* currents, several percent under mismatch, so single points are never
* compared with the 0.5 % band.
let settle_us = 0
let tw = 2u
while tw < 11.95u
  let tw2 = tw + 100n
  meas tran w1 avg i(vo1) from=$&tw to=$&tw2
  meas tran w2 avg i(vo2) from=$&tw to=$&tw2
  meas tran w3 avg i(vo3) from=$&tw to=$&tw2
  meas tran w4 avg i(vo4) from=$&tw to=$&tw2
  meas tran w5 avg i(vo5) from=$&tw to=$&tw2
  meas tran w6 avg i(vo6) from=$&tw to=$&tw2
  let miss = abs(w1/i1-1) gt 0.005
  let miss = miss or (abs(w2/i2-1) gt 0.005)
  let miss = miss or (abs(w3/i3-1) gt 0.005)
  let miss = miss or (abs(w4/i4-1) gt 0.005)
  let miss = miss or (abs(w5/i5-1) gt 0.005)
  let miss = miss or (abs(w6/i6-1) gt 0.005)
  if miss
    let settle_us = 1e6*(tw2-2u)
  end
  let tw = tw2
end
echo "i_opamp_na = $&i_opamp_na"
echo "i_vi_na = $&i_vi_na"
echo "i_comp_na = $&i_comp_na"
echo "i_vth_na = $&i_vth_na"
echo "i_rcp1_na = $&i_rcp1_na"
echo "i_rcp2_na = $&i_rcp2_na"
echo "idd_ua = $&idd_ua"
echo "viref_mv = $&viref_mv"
echo "settle_us = $&settle_us"
set i1nom = "$&i1"
set i4nom = "$&i4"
set i5nom = "$&i5"
set vddnom = "$&vddm"

* outputs from 0.4 V to 0.9 V, block enabled from the operating point
* Both points are read on a block that did not wake in the same run, so the
* wake-up tail is not mistaken for output or supply sensitivity.
alter @vstep[pwl] = [ 0 1 1 1 ]
alter @vo1[pwl] = [ 0 0.4 2u 0.4 3u 0.9 ]
alter @vo4[pwl] = [ 0 0.4 2u 0.4 3u 0.9 ]
alter @vo5[pwl] = [ 0 0.4 2u 0.4 3u 0.9 ]
tran 5n 22u
meas tran i1 avg i(vo1) from=1u to=2u
meas tran i4 avg i(vo4) from=1u to=2u
meas tran i5 avg i(vo5) from=1u to=2u
meas tran j1 avg i(vo1) from=21u to=22u
meas tran j4 avg i(vo4) from=21u to=22u
meas tran j5 avg i(vo5) from=21u to=22u
let i_opamp_0v4_na = -1e9*i1
let i_vth_0v4_na = -1e9*i4
let i_rcp1_0v4_na = -1e9*i5
let vout_pct = 100*abs((j1-i1)/$i1nom)
let vout_vth_pct = 100*abs((j4-i4)/$i4nom)
let vout_rcp1_pct = 100*abs((j5-i5)/$i5nom)
echo "i_opamp_0v4_na = $&i_opamp_0v4_na"
echo "i_vth_0v4_na = $&i_vth_0v4_na"
echo "i_rcp1_0v4_na = $&i_rcp1_0v4_na"
echo "vout_pct = $&vout_pct"
echo "vout_vth_pct = $&vout_vth_pct"
echo "vout_rcp1_pct = $&vout_rcp1_pct"

* supply from 1.08 V to 1.32 V, outputs at 0.7 V
alter @vo1[pwl] = [ 0 0.7 1 0.7 ]
alter @vo4[pwl] = [ 0 0.7 1 0.7 ]
alter @vo5[pwl] = [ 0 0.7 1 0.7 ]
alter @vdd[pwl] = [ 0 1.08 2u 1.08 3u 1.32 ]
tran 5n 22u
meas tran i1 avg i(vo1) from=1u to=2u
meas tran i4 avg i(vo4) from=1u to=2u
meas tran i5 avg i(vo5) from=1u to=2u
meas tran j1 avg i(vo1) from=21u to=22u
meas tran j4 avg i(vo4) from=21u to=22u
meas tran j5 avg i(vo5) from=21u to=22u
let vsup_pct = 100*abs((j1-i1)/$i1nom)
let vsup_vth_pct = 100*abs((j4-i4)/$i4nom)
let vsup_rcp1_pct = 100*abs((j5-i5)/$i5nom)
echo "vsup_pct = $&vsup_pct"
echo "vsup_vth_pct = $&vsup_vth_pct"
echo "vsup_rcp1_pct = $&vsup_rcp1_pct"

* sleep at the corner supply
alter @vdd[pwl] = [ 0 $vddnom 1 $vddnom ]
alter vsel dc=0
tran 5n 12u
meas tran isleep avg i(vdd) from=8u to=12u
meas tran isl1 avg i(vo1) from=8u to=12u
meas tran isl5 avg i(vo5) from=8u to=12u
meas tran vsleep find v(irefn) at=12u
let idd_sleep_na = -1e9*isleep
let i_opamp_sleep_na = -1e9*isl1
let i_rcp1_sleep_na = -1e9*isl5
let viref_sleep_mv = 1000*vsleep
echo "idd_sleep_na = $&idd_sleep_na"
echo "i_opamp_sleep_na = $&i_opamp_sleep_na"
echo "i_rcp1_sleep_na = $&i_rcp1_sleep_na"
echo "viref_sleep_mv = $&viref_sleep_mv"
.endc
.end
