vi_mirror closed-loop testbench
* ------------------------------------------------------------------
* vi.sp   op-amp, vi_mirror and R1: Ia/4, sink ratio and wake-up
* ------------------------------------------------------------------
.include circuits/opamp.sp
.include circuits/vi_mirror.sp
.include circuits/rstring.sp

* ==================================================================
* supply and enable
* ==================================================================
vdda  vdda 0 {vdd}
vctl  ctl  0 dc 1 pulse(0 1 1u 2n 2n 1 2)
ben   ens  0 v = v(vdda)*v(ctl)
benb  enbs 0 v = v(vdda)*(1 - v(ctl))
ren   ens  en  1k
renb  enbs enb 1k

* ==================================================================
* stand-ins for the neighbouring blocks
* ==================================================================
* PTAT output: 237 mV at 25 C through 100 kohm
bptat ptats 0 v = 0.237*(temper + 273.15)/298.15
rptat ptats vptat 100k

* bias sinks, cut with en
biop  ib_opamp 0 i = 100n*v(ctl)
riop  ib_opamp 0 1g
bivi  ib_vi    0 i = 100n*v(ctl)
rivi  ib_vi    0 1g

* threshold current into R2
iref  0 vthtop 100n
rref  vthtop 0 1g
cref  vthtop 0 1p

* recip input
via   ia 0 dc 0.8

* gain code 0
rg0 g0 0 1k
rg1 g1 0 1k
rg2 g2 0 1k
rg3 g3 0 1k
rg4 g4 0 1k

* ==================================================================
* copy current
* ==================================================================
* An identical 24-unit string across the copy's degeneration carries
* exactly the copy current, whatever the corner and temperature. Its
* units are left out of the mismatch draw, so it measures without error.
btop  reptop 0 v = v(vdda)
bbot  repbot 0 v = v(xvi.srcc)
xrep01 reptop rep1  0 rppd w=0.5u l=49u b=0 mm_ok=0
xrep02 rep1   rep2  0 rppd w=0.5u l=49u b=0 mm_ok=0
xrep03 rep2   rep3  0 rppd w=0.5u l=49u b=0 mm_ok=0
xrep04 rep3   rep4  0 rppd w=0.5u l=49u b=0 mm_ok=0
xrep05 rep4   rep5  0 rppd w=0.5u l=49u b=0 mm_ok=0
xrep06 rep5   rep6  0 rppd w=0.5u l=49u b=0 mm_ok=0
xrep07 rep6   rep7  0 rppd w=0.5u l=49u b=0 mm_ok=0
xrep08 rep7   rep8  0 rppd w=0.5u l=49u b=0 mm_ok=0
xrep09 rep8   rep9  0 rppd w=0.5u l=49u b=0 mm_ok=0
xrep10 rep9   rep10 0 rppd w=0.5u l=49u b=0 mm_ok=0
xrep11 rep10  rep11 0 rppd w=0.5u l=49u b=0 mm_ok=0
xrep12 rep11  rep12 0 rppd w=0.5u l=49u b=0 mm_ok=0
xrep13 rep12  rep13 0 rppd w=0.5u l=49u b=0 mm_ok=0
xrep14 rep13  rep14 0 rppd w=0.5u l=49u b=0 mm_ok=0
xrep15 rep14  rep15 0 rppd w=0.5u l=49u b=0 mm_ok=0
xrep16 rep15  rep16 0 rppd w=0.5u l=49u b=0 mm_ok=0
xrep17 rep16  rep17 0 rppd w=0.5u l=49u b=0 mm_ok=0
xrep18 rep17  rep18 0 rppd w=0.5u l=49u b=0 mm_ok=0
xrep19 rep18  rep19 0 rppd w=0.5u l=49u b=0 mm_ok=0
xrep20 rep19  rep20 0 rppd w=0.5u l=49u b=0 mm_ok=0
xrep21 rep20  rep21 0 rppd w=0.5u l=49u b=0 mm_ok=0
xrep22 rep21  rep22 0 rppd w=0.5u l=49u b=0 mm_ok=0
xrep23 rep22  rep23 0 rppd w=0.5u l=49u b=0 mm_ok=0
xrep24 rep23  repbot 0 rppd w=0.5u l=49u b=0 mm_ok=0

* ==================================================================
* driver current
* ==================================================================
* The same measurement with a 6-unit string across the driver's degeneration.
btopd reptopd 0 v = v(vdda)
bbotd repbotd 0 v = v(xvi.srcd)
xrepd1 reptopd repd1   0 rppd w=0.5u l=49u b=0 mm_ok=0
xrepd2 repd1   repd2   0 rppd w=0.5u l=49u b=0 mm_ok=0
xrepd3 repd2   repd3   0 rppd w=0.5u l=49u b=0 mm_ok=0
xrepd4 repd3   repd4   0 rppd w=0.5u l=49u b=0 mm_ok=0
xrepd5 repd4   repd5   0 rppd w=0.5u l=49u b=0 mm_ok=0
xrepd6 repd5   repbotd 0 rppd w=0.5u l=49u b=0 mm_ok=0

* ==================================================================
* blocks
* ==================================================================
xamp  vdda 0 en enb ib_opamp r1top vptat gate opamp
* R1 current, read ahead of the op-amp's sense point
vr1   r1drv r1top 0
xvi   vdda 0 en enb ib_vi gate r1drv ia vi_mirror
xrs   vdda 0 r1top vthtop vth g0 g1 g2 g3 g4 rstring
cvth  vth 0 10f

.control
set num_threads=1
save i(vdda) i(via) i(vr1) i(bbot) i(bbotd) v(r1top) v(vptat) v(vdda) v(vthtop) v(vth)

* supply sensitivity at the corner's temperature
dc vdda 1.08 1.32 0.24
let ia_lo = -i(via)[0]
let ia_hi = -i(via)[1]
let shift = 100*(ia_hi - ia_lo)/ia_lo
echo "ia_vsup_pct = $&shift"
let offset = (v(r1top) - v(vptat))*1e6
let offset_lo = offset[0]
let offset_hi = offset[1]
echo "offset_lo_uv = $&offset_lo"
echo "offset_hi_uv = $&offset_hi"

* ia against a quarter of the R1 current, at the corner
op
let ia_ratio = 100*(-4*i(via)/i(vr1) - 1)
echo "ia_ratio_pct = $&ia_ratio"
let vthtop_mv = v(vthtop)*1e3
let vth_mv = v(vth)*1e3
echo "vthtop_mv = $&vthtop_mv"
echo "vth_mv = $&vth_mv"

* sink ratio at the corner, ia from 0.4 V to vdda - 0.3 V
let ia_top = v(vdda) - 0.3
let ia_step = (ia_top - 0.4)/2
set ia_top = $&ia_top
set ia_step = $&ia_step
dc via 0.4 $ia_top $ia_step
let ratio = 100*(-i(via)/i(bbot) - 1)
let ratio_lo = ratio[0]
let ratio_mid = ratio[1]
let ratio_hi = ratio[2]
let ratio_worst = vecmax(abs(ratio))
echo "sink_ratio_lo_pct = $&ratio_lo"
echo "sink_ratio_mid_pct = $&ratio_mid"
echo "sink_ratio_hi_pct = $&ratio_hi"
echo "sink_ratio_pct = $&ratio_worst"
let copy = 100*(i(bbotd)/(4*i(bbot)) - 1)
let copy_mid = copy[1]
echo "copy_ratio_pct = $&copy_mid"

* its change from -40 to 125 C at the corner's process and supply
dc via 0.4 $ia_top $ia_step temp -40 125 165
let ratio_t = 100*(-i(via)/i(bbot) - 1)
let drift = abs(ratio_t[3,5] - ratio_t[0,2])
let drift_worst = vecmax(drift)
let cold_mid = ratio_t[1]
let hot_mid = ratio_t[4]
echo "sink_ratio_cold_pct = $&cold_mid"
echo "sink_ratio_hot_pct = $&hot_mid"
echo "sink_ratio_tc_pct = $&drift_worst"
let drift_mid = hot_mid - cold_mid
echo "sink_ratio_drift_pct = $&drift_mid"

* wake-up and currents
tran 5n 15u
let ia = -i(via)
let idd = -i(vdda)
meas tran ia_end avg ia from=13u to=15u
meas tran idd_on avg idd from=13u to=15u
meas tran idd_off avg idd from=0.2u to=0.9u
let band = abs(ia - ia_end)/ia_end - 0.005
meas tran t_settle when band=0 fall=last
let ia_na = ia_end*1e9
let idd_ua = idd_on*1e6
let sleep_na = idd_off*1e9
echo "ia_na = $&ia_na"
echo "idd_ua = $&idd_ua"
echo "sleep_na = $&sleep_na"
if t_settle > 1u
  let wake = (t_settle - 1u)*1e6
  echo "wake_us = $&wake"
else
  echo "wake_us = failed"
end
.endc
.end
