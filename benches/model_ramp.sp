Bertemp model terms from the ramp and comparator
* ----------------------------------------------------------------------------
* model_ramp.sp    Ramp capacitance, threshold shift and comparator delay
* ----------------------------------------------------------------------------

* The reciprocal block charges the ramp from a bench Ia, with the bias,
* threshold string, ramp and comparator as in the analog section. The ramp
* must rise past the static threshold, because the comparator's input pair
* couples the ramp into the tap and kicks it at the crossing. A second
* run adds a known current to the ramp, so the slope difference over the same
* voltage span gives the whole capacitance of the ramp node, the recip's
* output included.
.param ia_m40=146n ia_25=183n ia_125=243n i_add=15n gain_code=15
.csparam ia_cold={ia_m40}
.csparam ia_room={ia_25}
.csparam ia_hot={ia_125}
.csparam added={i_add}
.csparam vnom={vdd}

* supplies and reference current
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
iref 0 iref 100n
rref iref 0 1g
cref iref 0 1p

* enabled throughout, ramp released at 2 us
ven  en_source  0 {vdd}
ren  en_source  en_pin  1k
vrst rst_source 0 pwl(0 {vdd} 2u {vdd} 2.002u 0)
rrst rst_source rst_pin 1k
xaen  aen      en_pin  vddd 0 sg13g2_buf_1
xaenb aenb     aen     vddd 0 sg13g2_inv_1
xrst  ramp_rst rst_pin vddd 0 sg13g2_buf_1

* gain code, static through 1 kohm
.param gain_bit0={floor(gain_code/1)  - 2*floor(gain_code/2)}
.param gain_bit1={floor(gain_code/2)  - 2*floor(gain_code/4)}
.param gain_bit2={floor(gain_code/4)  - 2*floor(gain_code/8)}
.param gain_bit3={floor(gain_code/8)  - 2*floor(gain_code/16)}
.param gain_bit4={floor(gain_code/16) - 2*floor(gain_code/32)}
vgain0 gain0_source 0 {vdd*gain_bit0}
vgain1 gain1_source 0 {vdd*gain_bit1}
vgain2 gain2_source 0 {vdd*gain_bit2}
vgain3 gain3_source 0 {vdd*gain_bit3}
vgain4 gain4_source 0 {vdd*gain_bit4}
rgain0 gain0_source g0 1k
rgain1 gain1_source g1 1k
rgain2 gain2_source g2 1k
rgain3 gain3_source g3 1k
rgain4 gain4_source g4 1k

* Ia from the bench
iia     ia    0 {ia_25}
xbias   vdda 0 aen aenb iref ib_opamp ib_vi ib_comp ib_vth ib_rcp1 ib_rcp2 bias
xstring vdda 0 r1top vthtop vth g0 g1 g2 g3 g4 rstring
xrecip  vdda 0 aen aenb ia ib_rcp1 ib_rcp2 vramp recip
xitc    vdda 0 aen aenb ramp_rst ib_vth vramp vthtop itc
xcomp   vdda 0 aen aenb ib_comp vramp vth trip comparator
xtrip   trip_logic trip vddd 0 sg13g2_buf_1
iadd    vdda vramp 0

* the opamp and vi_mirror are left out; their bias outputs see dummy loads
rl_opamp ib_opamp 0 1g
rl_vi    ib_vi    0 1g

.control
set num_threads=1
option numdgt=9
let k = 0
foreach tc -40 25 125
  option temp=$tc
  if $tc lt 0
    alter iia dc=$&ia_cold
  end
  if $tc eq 25
    alter iia dc=$&ia_room
  end
  if $tc gt 100
    alter iia dc=$&ia_hot
  end

  * full ramp to the trip
  alter iadd dc=0
  tran 100n 160u
  meas tran vth_start find v(vth) at=1.9u
  meas tran t_trip when v(trip)=$&vnom/2 rise=1
  meas tran vth_end find v(vth) at=$&t_trip
  meas tran t_cross when v(vramp)=$&vth_end rise=1
  let v_lo = 0.3 * vth_end
  let v_hi = 0.7 * vth_end
  meas tran t_lo when v(vramp)=$&v_lo rise=1
  meas tran t_hi when v(vramp)=$&v_hi rise=1
  set level_lo = "$&v_lo"
  set level_hi = "$&v_hi"
  let slope = (v_hi - v_lo) / (t_hi - t_lo)
  let delay = t_trip - t_cross
  let ramp = t_cross - 2u
  echo "ramp_temp_$&k = $tc"
  echo "ramp_slope_$&k = $&slope"
  echo "ramp_delay_$&k = $&delay"
  echo "ramp_vth_$&k = $&vth_end"
  echo "ramp_vth_start_$&k = $&vth_start"
  echo "ramp_time_$&k = $&ramp"

  * same ramp with the added current, slope only
  alter iadd dc=$&added
  tran 100n 40u
  meas tran t_lo when v(vramp)=$level_lo rise=1
  meas tran t_hi when v(vramp)=$level_hi rise=1
  let span = t_hi - t_lo
  echo "ramp_span_added_$&k = $&span"
  let k = k + 1
end
.endc
.end
