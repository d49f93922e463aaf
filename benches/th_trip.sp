Bertemp comparator trip in situ at the supply extremes
* ----------------------------------------------------------------------------
* th_trip.sp    Trip time on a forced ramp at 1.08 and 1.32 V
* ----------------------------------------------------------------------------

* The analog section as in bertemp_analog, with the ramp node driven by a
* source that crosses the threshold at the slope of a conversion, so the
* threshold node sees the real tap tree, string and comparator input.
.param gain=31 slope=3.1k v_start=0.2

* supplies and reference current
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
iref 0 iref 100n
rref iref 0 1g
cref iref 0 1p

* enable on, ramp reset low, gain code from the parameter
ven  en_source  0 {vdd}
ren  en_source  en_pin  1k
vrst rst_source 0 0
rrst rst_source rst_pin 1k
xaen  aen      en_pin  vddd 0 sg13g2_buf_1
xaenb aenb     aen     vddd 0 sg13g2_inv_1
xrst  ramp_rst rst_pin vddd 0 sg13g2_buf_1
eg0 g0_source 0 vddd 0 {floor(gain/1) - 2*floor(gain/2)}
eg1 g1_source 0 vddd 0 {floor(gain/2) - 2*floor(gain/4)}
eg2 g2_source 0 vddd 0 {floor(gain/4) - 2*floor(gain/8)}
eg3 g3_source 0 vddd 0 {floor(gain/8) - 2*floor(gain/16)}
eg4 g4_source 0 vddd 0 {floor(gain/16) - 2*floor(gain/32)}
rg0 g0_source g0 1k
rg1 g1_source g1 1k
rg2 g2_source g2 1k
rg3 g3_source g3 1k
rg4 g4_source g4 1k

* analog section
xbias   vdda 0 aen aenb iref ib_opamp ib_vi ib_comp ib_vth_b ib_rcp1 ib_rcp2 bias
xptat   vdda 0 aen aenb vptat ptat_core
xopamp  vdda 0 aen aenb ib_opamp r1top vptat gate opamp
xvi     vdda 0 aen aenb ib_vi gate r1top ia vi_mirror
xstring vdda 0 r1top vthtop vth g0 g1 g2 g3 g4 rstring
xrecip  vdda 0 aen aenb ia ib_rcp1 ib_rcp2 vramp recip
xitc    vdda 0 aen aenb ramp_rst ib_vth vramp vthtop_i itc
xcomp   vdda 0 aen aenb ib_comp vramp vth trip comparator
xtrip   trip_logic trip vddd 0 sg13g2_buf_1

* forced ramp, held for 2 us, then rising
vramp_src vramp 0 pwl(0 {v_start} 2u {v_start} 62u {v_start + 60u*slope})
vmib  ib_vth   ib_vth_b 0
vmtop vthtop_i vthtop   0

.control
set num_threads=1
option numdgt=9
save vramp vth vthtop trip xcomp.tail xcomp.o1

* ----------------------------------------------------------------------------
* Trip time at each supply
* ----------------------------------------------------------------------------
* The delay runs from the crossing of the threshold held before the ramp to
* the trip. kick_mv is the rise of vth during the ramp, taken just before
* the trip.
set runs = 0
foreach supply 1.08 1.32
  alter vdda dc=$supply
  alter vddd dc=$supply
  tran 10n 62u
  let vth_static = v(vth)[1]
  let half = $supply/2
  meas tran t_cross when v(vramp)=$&vth_static rise=1
  meas tran t_trip when v(trip)=$&half rise=1
  let t_before = t_cross - 0.2u
  meas tran vth_before find v(vth) at=$&t_before
  let delay_ns = (t_trip - t_cross)*1e9
  let kick_mv = (vth_before - vth_static)*1000
  echo "delay_ns_$supply = $&delay_ns"
  echo "kick_mv_$supply = $&kick_mv"
  echo "vth_static_$supply = $&vth_static"
  if $runs eq 0
    set delay_low = "$&delay_ns"
  end
  set runs = 1
end
let delay_shift_ns = delay_ns - $delay_low
let delay_shift_lsb = delay_shift_ns*8e6*1e-9
echo "delay_shift_ns = $&delay_shift_ns"
echo "delay_shift_lsb = $&delay_shift_lsb"
.endc
.end
