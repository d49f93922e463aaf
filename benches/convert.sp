Bertemp whole-chain conversion
* ----------------------------------------------------------------------------
* convert.sp    One conversion of the whole macro, sequencer in d_cosim
* ----------------------------------------------------------------------------

.include circuits/bertemp.sp
.include circuits/bertemp_analog.sp
.model bertemp_seq d_cosim simulation="$ROOT/build/cosim/bertemp_seq.so"

.param gain_code=15 offset_code=0
.include benches/macro_pins.inc

.control
set num_threads=1
save done code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 temp_c xdut.ramp_rst xdut.trip

* The run stops at done. 460 us covers the time-out after the long wake.
stop when v(done) gt 0.5
tran 20n 460u

let last = length(time) - 1
if v(done)[last] lt 0.5
  echo "error: done never rose"
  quit 1
end

let code = 0
let weight = 1
foreach bit code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
  let code = code + weight * (v($bit)[last] gt 0.5)
  let weight = weight * 2
end
let temp_k = v(temp_c)[last] + 273.15
let gain_ratio = code / (2 * temp_k)

meas tran t_release when v(xdut.ramp_rst)=0.5 fall=1
meas tran t_trip    when v(xdut.trip)=0.5 rise=1
let t_ramp_us = (t_trip - t_release) * 1e6

echo "code = $&code"
echo "gain_ratio = $&gain_ratio"
echo "t_ramp_us = $&t_ramp_us"
.endc
.end
