Bertemp conversion noise
* ----------------------------------------------------------------------------
* noise.sp    Conversion noise from .noise on the ramp and the comparator
* ----------------------------------------------------------------------------

.include circuits/bertemp_analog.sp
.param vhold=0.5

* pins held in the counting state
vdda vdda 0 {vdd}
iref 0 iref 100n
rref iref 0 1g
cref iref 0 1p
ven  en_pin  0 {vdd}
venb enb_pin 0 0
vrst rst_pin 0 0
raen  en_pin  aen      1k
raenb enb_pin aenb     1k
rrst  rst_pin ramp_rst 1k
vg0 g0 0 {vdd}
vg1 g1 0 {vdd}
vg2 g2 0 {vdd}
vg3 g3 0 {vdd}
vg4 g4 0 0
xa vdda 0 aen aenb ramp_rst iref g0 g1 g2 g3 g4 trip bertemp_analog
ctrip trip 0 5f

* The ramp node is held by a source, so its current is the charging current.
* hsense turns that current into a voltage for .noise, noiselessly.
vhold xa.vramp 0 dc {vhold} ac 1
hsense sense 0 vhold 1

.control
set num_threads=1
* KLU gives wrong .noise results
option sparse

* operating point and threshold
op
let vth = v(xa.vth)
let ib = i(vhold)
if ib le 0
  echo "error: the ramp node draws no charging current"
  quit 1
end
set vth_value = "$&vth"
set ib_value = "$&ib"
alter vhold dc = $vth_value

* ramp capacitance, from the held node's admittance
ac lin 1 1k 1k
let cramp = abs(imag(i(vhold))) / (2 * pi * 1e3)
let tramp = cramp * $vth_value / $ib_value
set cramp_value = "$&cramp"
set tramp_value = "$&tramp"

* comparator balance: the ramp level where o1 meets the mirror diode
let vlow = $vth_value - 0.05
let vhigh = $vth_value + 0.05
set vlow_value = "$&vlow"
set vhigh_value = "$&vhigh"
dc vhold $vlow_value $vhigh_value 50u
let unbalance = v(xa.xcomp.o1) - v(xa.xcomp.d1)
meas dc vbalance when unbalance=0
let gain_cmp = abs(deriv(v(xa.xcomp.o1)))
meas dc gain_o1 find gain_cmp when unbalance=0
set balance_value = "$&vbalance"
set gain_value = "$&gain_o1"
alter vhold dc = $balance_value

* comparator and threshold noise, referred to the ramp through the first stage
noise v(xa.xcomp.o1) vhold dec 20 10 100meg
setplot previous
let vn_o1 = sqrt(abs(integ(onoise_spectrum^2)))
let vn_o1_total = vn_o1[length(vn_o1) - 1]
let vn_in = vn_o1_total / $gain_value
set vn_in_value = "$&vn_in"

* Charging-current noise, weighted by the ramp's integration window
* |sin(pi f T)/(pi f)|^2, from 10 Hz.
noise v(sense) vhold dec 20 10 100meg
setplot previous
let window = (sin(pi * frequency * $tramp_value) / (pi * frequency))^2
let charge = integ(onoise_spectrum^2 * window)
let qn = sqrt(abs(charge[length(charge) - 1]))

* jitter of the trip, in 8 MHz clock periods
let ramp_lsb_cmp = 8e6 * $vn_in_value * $cramp_value / $ib_value
let ramp_lsb_current = 8e6 * qn / $ib_value
let noise_lsb = sqrt(ramp_lsb_cmp^2 + ramp_lsb_current^2)
let vn_in_uv = 1e6 * $vn_in_value
let qn_fc = 1e15 * qn
let ib_na = 1e9 * $ib_value
let cramp_pf = 1e12 * $cramp_value
let tramp_us = 1e6 * $tramp_value
echo "ib_na = $&ib_na"
echo "cramp_pf = $&cramp_pf"
echo "tramp_us = $&tramp_us"
echo "comparator_noise_uv = $&vn_in_uv"
echo "charge_noise_fc = $&qn_fc"
echo "noise_comparator_lsb = $&ramp_lsb_cmp"
echo "noise_current_lsb = $&ramp_lsb_current"
echo "noise_lsb = $&noise_lsb"
.endc
.end
