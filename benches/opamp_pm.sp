opamp loop phase margin
* ------------------------------------------------------------------
* opamp_pm.sp   loop gain of op-amp, driver and R1
* ------------------------------------------------------------------
.include circuits/opamp.sp
.include circuits/vi_mirror.sp
.include circuits/rstring.sp

* ==================================================================
* supply, enable and stand-ins
* ==================================================================
vdda  vdda 0 {vdd}
ven   ens  0 {vdd}
venb  enbs 0 0
ren   ens  en  1k
renb  enbs enb 1k

bptat ptats 0 v = 0.237*(temper + 273.15)/298.15
rptat ptats vptat 100k

iiop  ib_opamp 0 100n
riop  ib_opamp 0 1g
iivi  ib_vi    0 100n
rivi  ib_vi    0 1g

iref  0 vthtop 100n
rref  vthtop 0 1g
cref  vthtop 0 1p
via   ia 0 0.8
rg0 g0 0 1k
rg1 g1 0 1k
rg2 g2 0 1k
rg3 g3 0 1k
rg4 g4 0 1k

* ==================================================================
* loop broken at inp
* ==================================================================
* The inductor closes the loop at DC and opens it in AC, and the
* capacitor injects the test signal at inp.
lbreak r1top inp 1e6
cinj   inj   inp 1
vinj   inj   0 dc 0 ac 1
* inp gate load left on r1top
cinp   r1top 0 20f

xamp  vdda 0 en enb ib_opamp inp vptat gate opamp
xvi   vdda 0 en enb ib_vi gate r1top ia vi_mirror
xrs   vdda 0 r1top vthtop vth g0 g1 g2 g3 g4 rstring
cvth  vth 0 10f

.control
set num_threads=1
save v(r1top) v(inp)
ac dec 40 10 100meg
let loop = -v(r1top)/v(inp)
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
meas ac gain_dc find loop_db at=10
meas ac ugf when loop_db=0
if ugf > 0
  meas ac phase_ugf find loop_ph at=ugf
  let pm = 180 + phase_ugf
  let ugf_k = ugf/1000
  echo "pm_deg = $&pm"
  echo "ugf_khz = $&ugf_k"
else
  echo "pm_deg = failed"
end
echo "loop_gain_db = $&gain_dc"
.endc
.end
