PTAT core start-up testbench
* ============================================================================
* benches/startup.sp   PTAT settling from enable and from a slow supply ramp
* ============================================================================
.include circuits/ptat_core.sp

* enable step, supply steady
vdda1  vdda1 0     {vdd}
vstep  step  0     pwl(0 0 2u 0 2.002u 1)
ben    enin  0     v={vdd}*v(step)
benb   enbin 0     v={vdd}*(1-v(step))
ren    enin  en1   1k
renb   enbin enb1  1k
xstep  vdda1 0 en1 enb1 vptat1 ptat_core
cload1 vptat1 0 40f

* slow supply ramp, en tied to the supply
vdda2  vdda2 0     pwl(0 0 100u {vdd})
ren2   vdda2 en2   1k
renb2  0     enb2  1k
xramp  vdda2 0 en2 enb2 vptat2 ptat_core
cload2 vptat2 0 40f

.control
set num_threads=1
save v(vptat1) v(vptat2) v(en1) v(vdda1) i(vdda1) v(xstep.pg) v(xstep.g1) v(xstep.g2)
+ v(xstep.n1) v(xstep.ycas) v(xstep.ycas2) v(xstep.ytop) v(xstep.sk) v(xstep.dc1)
+ v(xstep.dc7) v(xstep.dc8) v(xstep.dc2) v(xstep.d2) v(xstep.d8) v(xstep.vsw)
tran 5n 140u

* loop nodes after the enable step, for design work
set wr_singlescale
set wr_vecnames
wrdata startup_nodes.txt v(vptat1) v(en1) i(vdda1) v(xstep.pg) v(xstep.g1) v(xstep.g2)
+ v(xstep.n1) v(xstep.ycas) v(xstep.ycas2) v(xstep.ytop) v(xstep.sk) v(xstep.dc1)
+ v(xstep.dc7) v(xstep.dc8) v(xstep.dc2) v(xstep.d2) v(xstep.d8) v(xstep.vsw)

* enable: from en crossing vdd/2 to the last exit from a 1 % band
meas tran final1 find v(vptat1) at=140u
meas tran vsupply find v(vdda1) at=1u
let ten = vecmin(time + (v(en1) lt 0.5*vsupply))
let out1 = abs(v(vptat1)-final1) gt 0.01*final1
let tlast1 = vecmax(out1*time)
let settle_en_us = 1e6*(tlast1-ten)

* ramp: from the end of the ramp at 100 us
meas tran final2 find v(vptat2) at=140u
let out2 = abs(v(vptat2)-final2) gt 0.01*final2
let tlast2 = vecmax(out2*time)
let settle_ramp_us = 1e6*(tlast2-100u)
if settle_ramp_us < 0
  let settle_ramp_us = 0
end

let settle_us = settle_en_us
if settle_ramp_us > settle_en_us
  let settle_us = settle_ramp_us
end
let vfinal_en_mv = 1000*final1
let vfinal_ramp_mv = 1000*final2
echo "settle_en_us = $&settle_en_us"
echo "settle_ramp_us = $&settle_ramp_us"
echo "settle_us = $&settle_us"
echo "vfinal_en_mv = $&vfinal_en_mv"
echo "vfinal_ramp_mv = $&vfinal_ramp_mv"
.endc
.end
