Bertemp supply sensitivity
* ----------------------------------------------------------------------------
* supply.sp    Code shift between the supply extremes
* ----------------------------------------------------------------------------

.include circuits/bertemp.sp
.include circuits/bertemp_analog.sp
.model bertemp_seq d_cosim simulation="$ROOT/build/cosim/bertemp_seq.so"

.param gain_code=15 offset_code=0
.include benches/macro_pins.inc
.include benches/clock_logic.inc

.control
set num_threads=1
save xdut.done_s xdut.code0_s xdut.code1_s xdut.code2_s xdut.code3_s xdut.code4_s
+ xdut.code5_s xdut.code6_s xdut.code7_s xdut.code8_s xdut.code9_s xdut.ramp_rst xdut.trip
stop when v(xdut.done_s) gt 0.5

* One conversion at each supply extreme, at both ends of the gain-trim
* range. Code 31 counts the most, and code 0 puts the lowest tap on the
* comparator, so between them they hold every code a trimmed part can use.
* The offset keeps the code of code 31 off the clamp.
set worst = 0
foreach gain 0 31
  alterparam gain_code = $gain
  if $gain eq 31
    alterparam offset_code = -300
  else
    alterparam offset_code = 0
  end
  set runs = 0
  foreach supply 1.08 1.32
    alterparam vdd = $supply
    reset
    tran 20n 460u

    let last = length(time) - 1
    if v(xdut.done_s)[last] lt 0.5
      echo "error: done never rose at $supply V, gain code $gain"
      quit 1
    end
    let code = 0
    let weight = 1
    foreach bit xdut.code0_s xdut.code1_s xdut.code2_s xdut.code3_s xdut.code4_s xdut.code5_s xdut.code6_s xdut.code7_s xdut.code8_s xdut.code9_s
      let code = code + weight * (v($bit)[last] gt v(xdut.done_s)[last] / 2)
      let weight = weight * 2
    end
    meas tran t_release when v(xdut.ramp_rst)=0.5 fall=1
    meas tran t_trip    when v(xdut.trip)=0.5 rise=1
    let ramp_counts = (t_trip - t_release) * 8e6

    if $runs eq 0
      set code_low = "$&code"
      set counts_low = "$&ramp_counts"
    else
      set code_high = "$&code"
      set counts_high = "$&ramp_counts"
    end
    set runs = 1
  end

  let shift = abs($counts_high - $counts_low)
  echo "code_low_g$gain = $code_low"
  echo "code_high_g$gain = $code_high"
  echo "code_shift_lsb_g$gain = $&shift"
  if shift gt $worst
    set worst = "$&shift"
  end
end

echo "code_shift_lsb = $worst"
.endc
.end
