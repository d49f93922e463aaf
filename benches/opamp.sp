opamp testbench
* ------------------------------------------------------------------
* opamp.sp   open-loop gain, offset, unity-gain frequency, currents
* ------------------------------------------------------------------
.include circuits/opamp.sp

.param vcm = 0.237
.param vshift = {vdd - 0.5 - vcm}

vdda  vdda 0 {vdd}
vctl  ctl  0 dc 1 pulse(0 1 1u 2n 2n 1 2)
ben   ens  0 v = v(vdda)*v(ctl)
benb  enbs 0 v = v(vdda)*(1 - v(ctl))
ren   ens  en  1k
renb  enbs enb 1k

bib   ib_opamp 0 i = 100n*v(ctl)
rib   ib_opamp 0 1g

* ==================================================================
* DC feedback through a level shift, open in AC
* ==================================================================
* out settles near vdda - 0.5 V, the driver gate's working point
vin   inp 0 dc {vcm} ac 1
vsh   out shifted {vshift}
lfb   shifted inn 1e6
cgnd  inn 0 1

* driver and copy gates
cload out 0 200f

xamp  vdda 0 en enb ib_opamp inp inn out opamp

* ==================================================================
* second copy closed directly, for the currents
* ==================================================================
vdda2  vdda2 0 {vdd}
bib2   ib2 0 i = 100n*v(ctl)
rib2   ib2 0 1g
vin2   inp2 0 {vcm}
vsh2   out2 inn2 {vshift}
cload2 out2 0 200f
xamp2  vdda2 0 en enb ib2 inp2 inn2 out2 opamp

.control
set num_threads=1
save v(out) v(out2) v(inp) v(inn) i(vdda2)

* input offset in the closed loop
op
let offset_mv = (v(inn) - v(inp))*1e3
echo "offset_mv = $&offset_mv"

ac dec 40 1 100meg
let gain = db(v(out))
meas ac gain_db find gain at=1
meas ac ugf when gain=0
if ugf > 0
  let ugf_k = ugf/1000
  echo "ugf_khz = $&ugf_k"
else
  echo "ugf_khz = failed"
end

tran 5n 12u
let idd = -i(vdda2)
meas tran idd_on avg idd from=10u to=12u
meas tran idd_off avg idd from=0.2u to=0.9u
let idd_ua = idd_on*1e6
let sleep_na = idd_off*1e9
echo "idd_ua = $&idd_ua"
echo "sleep_na = $&sleep_na"
meas tran out_sleep find v(out2) at=0.9u
meas tran out_on find v(out2) at=12u
.endc
.end
