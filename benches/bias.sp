Bias block testbench
* ============================================================================
* benches/bias.sp   output currents, compliance, wake-up and sleep current
* ============================================================================
.include circuits/bias.sp
.param vout=0.7

* supply and logic
vdd   vdda  0     {vdd}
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
vo1   o1    0     {vout}
vo2   o2    0     {vout}
vo3   o3    0     {vout}
vo4   o4    0     {vout}
vo5   o5    0     {vout}
vo6   o6    0     {vout}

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
let out1 = abs(i(vo1)-i1) gt 0.005*abs(i1)
let out5 = abs(i(vo5)-i5) gt 0.005*abs(i5)
let settle_us = 1e6*(vecmax(out1*time)-2u)
let settle5 = 1e6*(vecmax(out5*time)-2u)
if settle5 > settle_us
  let settle_us = settle5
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
set i5nom = "$&i5"
set vddnom = "$&vddm"

* outputs at 0.4 V and 0.9 V
alterparam vout=0.4
reset
tran 5n 12u
meas tran i1 avg i(vo1) from=11u to=12u
meas tran i5 avg i(vo5) from=11u to=12u
let i_opamp_0v4_na = -1e9*i1
let i_rcp1_0v4_na = -1e9*i5
echo "i_opamp_0v4_na = $&i_opamp_0v4_na"
echo "i_rcp1_0v4_na = $&i_rcp1_0v4_na"
set i1low = "$&i1"
set i5low = "$&i5"
alterparam vout=0.9
reset
tran 5n 12u
meas tran i1 avg i(vo1) from=11u to=12u
meas tran i5 avg i(vo5) from=11u to=12u
let vout_pct = 100*abs((i1-$i1low)/$i1nom)
let vout_rcp1_pct = 100*abs((i5-$i5low)/$i5nom)
echo "vout_pct = $&vout_pct"
echo "vout_rcp1_pct = $&vout_rcp1_pct"

* supply 1.08 to 1.32 V, outputs at 0.7 V
alterparam vout=0.7
reset
alter vdd dc=1.08
tran 5n 12u
meas tran i1 avg i(vo1) from=11u to=12u
set i1low = "$&i1"
alter vdd dc=1.32
tran 5n 12u
meas tran i1 avg i(vo1) from=11u to=12u
let vsup_pct = 100*abs((i1-$i1low)/$i1nom)
echo "vsup_pct = $&vsup_pct"

* sleep at the corner supply
alter vdd dc=$vddnom
alter vsel dc=0
tran 5n 12u
meas tran isleep avg i(vdd) from=8u to=12u
meas tran isl1 avg i(vo1) from=8u to=12u
meas tran vsleep find v(irefn) at=12u
let idd_sleep_na = -1e9*isleep
let i_opamp_sleep_na = -1e9*isl1
let viref_sleep_mv = 1000*vsleep
echo "idd_sleep_na = $&idd_sleep_na"
echo "i_opamp_sleep_na = $&i_opamp_sleep_na"
echo "viref_sleep_mv = $&viref_sleep_mv"
.endc
.end
