Bertemp power-down current
* ----------------------------------------------------------------------------
* powerdown.sp    Analog supply current with en held low
* ----------------------------------------------------------------------------

.include circuits/bertemp_analog.sp

* en never rises; the ramp stays in reset
.param gain_code=15 t_enable=1
vrst rst_source 0 {vdd}
.include benches/analog_pins.inc

.control
set num_threads=1
save vdda#branch

* Taken from a transient, because a failed operating point would otherwise
* pass for a quiet one.
tran 50n 40u
meas tran idd_avg avg vdda#branch from=20u to=40u
let idd_na = -idd_avg * 1e9
echo "idd_na = $&idd_na"
.endc
.end
