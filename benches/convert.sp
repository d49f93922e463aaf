Bertemp whole-chain conversion
* ----------------------------------------------------------------------------
* convert.sp    One conversion of the whole macro, sequencer in d_cosim
* ----------------------------------------------------------------------------

.include circuits/bertemp.sp
.include circuits/bertemp_analog.sp
.model bertemp_seq d_cosim simulation="$ROOT/build/cosim/bertemp_seq.so"

* At the typical supply the clock comes through its pin. At the supply
* corners, and in the benches that convert many times (bertemp/chain.py sets
* pin_clock to 0), it is a logic signal, which runs six times faster.
.param gain_code=15 offset_code=0 pin_clock={vdd == 1.2}
.include benches/macro_pins.inc
.if (pin_clock == 1)
.include benches/clock_pin.inc
.else
.include benches/clock_logic.inc
.endif

.control
set num_threads=1
save vdda vddd vdda#branch vddd#branch xdut.done_s xdut.code0_s xdut.code1_s xdut.code2_s xdut.code3_s xdut.code4_s
+ xdut.code5_s xdut.code6_s xdut.code7_s xdut.code8_s xdut.code9_s temp_c xdut.ramp_rst xdut.trip start

* The run stops as the sequencer raises done, and the code is read at the
* sequencer's outputs. aen falls one clock later, so the power-down is not
* simulated here. 460 us covers the time-out after the long wake.
stop when v(xdut.done_s) gt 0.5
tran 20n 460u

let last = length(time) - 1
if v(xdut.done_s)[last] lt 0.5
  echo "error: done never rose"
  quit 1
end

let code = 0
let weight = 1
foreach bit xdut.code0_s xdut.code1_s xdut.code2_s xdut.code3_s xdut.code4_s xdut.code5_s xdut.code6_s xdut.code7_s xdut.code8_s xdut.code9_s
  let code = code + weight * (v($bit)[last] gt v(xdut.done_s)[last] / 2)
  let weight = weight * 2
end
let temp_k = v(temp_c)[last] + 273.15
let gain_ratio = code / (2 * temp_k)

meas tran t_release when v(xdut.ramp_rst)=0.5 fall=1
meas tran t_trip    when v(xdut.trip)=0.5 rise=1
let t_ramp_us = (t_trip - t_release) * 1e6

* supply power over 64 counting cycles, from 1 us after the ramp release
let t_from = t_release + 1u
let t_to = t_from + 64 * 125n
meas tran i_analog avg vdda#branch from=$&t_from to=$&t_to
meas tran i_pins   avg vddd#branch from=$&t_from to=$&t_to
meas tran v_analog find v(vdda) at=$&t_from
meas tran v_pins   find v(vddd) at=$&t_from
let analog_uw = -i_analog * v_analog * 1e6
let pins_uw = -i_pins * v_pins * 1e6

* supply energy of the conversion, from the start pin to done
meas tran t_start when v(start)=0.5 rise=1
let t_done = time[last]
meas tran q_analog integ vdda#branch from=$&t_start to=$&t_done
meas tran q_pins   integ vddd#branch from=$&t_start to=$&t_done
let conversion_us = (t_done - t_start) * 1e6
let analog_nj = -q_analog * v_analog * 1e9
let pins_nj = -q_pins * v_pins * 1e9

echo "code = $&code"
echo "gain_ratio = $&gain_ratio"
echo "t_ramp_us = $&t_ramp_us"
echo "analog_uw = $&analog_uw"
echo "pins_uw = $&pins_uw"
echo "conversion_us = $&conversion_us"
echo "analog_nj = $&analog_nj"
echo "pins_nj = $&pins_nj"
.endc
.end
