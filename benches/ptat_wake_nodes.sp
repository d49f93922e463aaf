PTAT core wake-up node waveforms
* ============================================================================
* benches/ptat_wake_nodes.sp   PTAT loop nodes after an enable step
* ============================================================================
.include circuits/ptat_core.sp

* enable step, supply steady
vsup  vdda  0     {vdd}
vstep step  0     pwl(0 0 2u 0 2.002u 1)
ben   enin  0     v={vdd}*v(step)
benb  enbin 0     v={vdd}*(1-v(step))
ren   enin  en    1k
renb  enbin enb   1k
xdut  vdda  0 en enb vptat ptat_core
cload vptat 0 40f

.control
set num_threads=1
save v(vptat) v(en) v(vdda) i(vsup) v(xdut.pg) v(xdut.g1) v(xdut.g2) v(xdut.n1)
+ v(xdut.ycas) v(xdut.ycas2) v(xdut.ytop) v(xdut.sk) v(xdut.dc1) v(xdut.dc7)
+ v(xdut.dc8) v(xdut.dc2) v(xdut.d2) v(xdut.d8) v(xdut.vsw)
tran 5n 40u

* settling from en crossing vdd/2 to the last exit from a 1 % band
meas tran vfinal find v(vptat) at=40u
meas tran vsupply find v(vdda) at=1u
let ten = vecmin(time + (v(en) lt 0.5*vsupply))
let outside = abs(v(vptat)-vfinal) gt 0.01*vfinal
let tlast = vecmax(outside*time)
let settle_en_us = 1e6*(tlast-ten)
let vfinal_mv = 1000*vfinal
echo "settle_en_us = $&settle_en_us"
echo "vfinal_mv = $&vfinal_mv"
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(vptat) v(en) i(vsup) v(xdut.pg) v(xdut.g1) v(xdut.g2) v(xdut.n1)
+ v(xdut.ycas) v(xdut.ycas2) v(xdut.ytop) v(xdut.sk) v(xdut.dc1) v(xdut.dc7)
+ v(xdut.dc8) v(xdut.dc2) v(xdut.d2) v(xdut.d8) v(xdut.vsw)
.endc
.end
