* comparator testbench
.param vdd=1.2
.csparam vnom={vdd}

.include circuits/comparator.sp

* ----------------------------------------------------------------------------
* Supplies and enable
* ----------------------------------------------------------------------------
vdda   vdda   0 {vdd}
een    en_s   0 vdda 0 1
venb   enb_s  0 0
ren    en_s   en   1k
renb   enb_s  enb  1k

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------
* Ramp at 3.4 mV/us from 5 us, threshold through the tap impedance
vramp  inp    0 pwl(0 0 5u 0 107.94u 0.35)
vth    vths   0 0.25
rth    vths   inn  1meg
cth    inn    0    30f
ib     ib_comp_d 0 100n
rib    ib_comp_d 0 1g
vmib   ib_comp ib_comp_d 0

xdut vdda 0 en enb ib_comp inp inn out comparator
cload out 0 5f

* ----------------------------------------------------------------------------
* Sleeping copy
* ----------------------------------------------------------------------------
vdds   vdds   0 {vdd}
xslp vdds 0 0 vdds ib_sl inp inn out_s comparator
ibs    ib_sl  0 0
cloads out_s 0 5f

.control
set num_threads=1
save inp inn out out_s ib_comp i(vdda) i(vdds)

* ----------------------------------------------------------------------------
* Static offset
* ----------------------------------------------------------------------------
dc vramp 0.2 0.3 0.1m
meas dc vtrip when v(out)=$&vnom/2 cross=1
let offset_mv = (vtrip - 0.25)*1e3
echo "offset_mv = $&offset_mv"

* ----------------------------------------------------------------------------
* Nominal supply
* ----------------------------------------------------------------------------
tran 5n 95u
meas tran tcross when v(inp)=0.25 cross=1
meas tran tout when v(out)=$&vnom/2 rise=1
let delay_us = (tout - tcross)*1e6
echo "delay_us = $&delay_us"
meas tran idd avg i(vdda) from=20u to=70u
meas tran iddt avg i(vdda) from=85u to=95u
meas tran isl avg i(vdds) from=20u to=90u
meas tran vout_sleep max v(out_s) from=1u to=95u
let idd_ua = -idd*1e6
let idd_tripped_ua = -iddt*1e6
let isleep_na = -isl*1e9
echo "idd_ua = $&idd_ua"
echo "idd_tripped_ua = $&idd_tripped_ua"
echo "isleep_na = $&isleep_na"
echo "vout_sleep = $&vout_sleep"
meas tran vbias find v(ib_comp) at=50u
echo "v_ib_comp = $&vbias"

* ----------------------------------------------------------------------------
* Supply dependence
* ----------------------------------------------------------------------------
alter vdda dc=1.08
tran 5n 95u
meas tran tcross when v(inp)=0.25 cross=1
meas tran tout when v(out)=0.54 rise=1
let d_lo = (tout - tcross)*1e9
set d_lo = $&d_lo
alter vdda dc=1.32
tran 5n 95u
meas tran tcross when v(inp)=0.25 cross=1
meas tran tout when v(out)=0.66 rise=1
let d_hi = (tout - tcross)*1e9
let delay_vsup_ns = d_hi - $d_lo
echo "delay_lo_ns = $d_lo"
echo "delay_vsup_ns = $&delay_vsup_ns"
.endc
.end
