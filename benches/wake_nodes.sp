Bertemp internal nodes after enable
* ----------------------------------------------------------------------------
* wake_nodes.sp    Wake-up of the bias pin, loop gates and op-amp
* ----------------------------------------------------------------------------

.include circuits/bertemp_analog.sp

* same stimulus as wakeup_settle.sp
.param gain_code=15 t_enable=1u
vrst rst_source 0 pulse({vdd} 0 {t_enable} 2n 2n 1.5u 2u)
.include benches/analog_pins.inc

.control
set num_threads=1
save iref xa.xbias.g xa.gate xa.r1top xa.ia xa.ib_rcp1 xa.vthtop
tran 10n 61u

* final levels
meas tran iref_end find v(iref)       at=60u
meas tran g_end    find v(xa.xbias.g) at=60u
meas tran gate_end find v(xa.gate)    at=60u
meas tran r1_end   find v(xa.r1top)   at=60u
meas tran ia_end   find v(xa.ia)      at=60u
meas tran rcp1_end find v(xa.ib_rcp1) at=60u
meas tran vth_end  find v(xa.vthtop)  at=60u

* Bias pin and gate line. Every output follows g at about 0.5 % per mV.
meas tran iref_sleep find v(iref)       at=0.95u
meas tran iref_2     find v(iref)       at=3u
meas tran g_2        find v(xa.xbias.g) at=3u
meas tran g_5        find v(xa.xbias.g) at=6u
meas tran g_10       find v(xa.xbias.g) at=11u
let pin_sleep_mv = (iref_sleep - iref_end)*1e3
let pin_2us_mv   = (iref_2 - iref_end)*1e3
let g_2us_mv     = (g_2 - g_end)*1e3
let g_5us_mv     = (g_5 - g_end)*1e3
let g_10us_mv    = (g_10 - g_end)*1e3
echo "pin_sleep_mv = $&pin_sleep_mv"
echo "pin_2us_mv = $&pin_2us_mv"
echo "g_2us_mv = $&g_2us_mv"
echo "g_5us_mv = $&g_5us_mv"
echo "g_10us_mv = $&g_10us_mv"

* op-amp start and the arrival of Ia
let gate_start = gate_end + 0.9*(v(xa.gate)[0] - gate_end)
let r1_level = 0.9*r1_end
meas tran t_gate when v(xa.gate)=gate_start fall=1
meas tran t_r1   when v(xa.r1top)=r1_level rise=1
let gate_start_us = (t_gate - 1u)*1e6
let ia_arrival_us = (t_r1 - 1u)*1e6
echo "gate_start_us = $&gate_start_us"
echo "ia_arrival_us = $&ia_arrival_us"

* reciprocal loop gates
meas tran ia_max   max v(xa.ia)      from=1.1u to=11u
meas tran rcp1_min min v(xa.ib_rcp1) from=1.5u to=11u
let ia_peak_mv  = (ia_max - ia_end)*1e3
let rcp1_low_mv = (rcp1_min - rcp1_end)*1e3
echo "ia_peak_mv = $&ia_peak_mv"
echo "rcp1_low_mv = $&rcp1_low_mv"

* threshold string, read by the comparator next to the ramp
meas tran vth_10 find v(xa.vthtop) at=11u
let vthtop_10us_mv = (vth_10 - vth_end)*1e3
echo "vthtop_10us_mv = $&vthtop_10us_mv"
.endc
.end
