Bertemp resolution over the gain-trim range
* ----------------------------------------------------------------------------
* resolution.sp    LSB size at 25 C for every gain code
* ----------------------------------------------------------------------------

.include circuits/bertemp_analog.sp

* The comparator trips at gain code 0, the least gain. The other codes are
* read where the ramp crosses their taps, which the comparator would see.
.param gain_code=0 t_enable=0.5u
vrst rst_source 0 pwl(0 {vdd} 20.5u {vdd} 20.502u 0)
.include benches/analog_pins.inc

.control
set num_threads=1
save xa.vramp trip ramp_rst
+ xa.xstring.tap85  xa.xstring.tap86  xa.xstring.tap87  xa.xstring.tap88
+ xa.xstring.tap89  xa.xstring.tap90  xa.xstring.tap91  xa.xstring.tap92
+ xa.xstring.tap93  xa.xstring.tap94  xa.xstring.tap95  xa.xstring.tap96
+ xa.xstring.tap97  xa.xstring.tap98  xa.xstring.tap99  xa.xstring.tap100
+ xa.xstring.tap101 xa.xstring.tap102 xa.xstring.tap103 xa.xstring.tap104
+ xa.xstring.tap105 xa.xstring.tap106 xa.xstring.tap107 xa.xstring.tap108
+ xa.xstring.tap109 xa.xstring.tap110 xa.xstring.tap111 xa.xstring.tap112
+ xa.xstring.tap113 xa.xstring.tap114 xa.xstring.tap115 xa.vthtop

* ramp time to every tap, at 20 and 30 C
set taps = ( xa.xstring.tap85 xa.xstring.tap86 xa.xstring.tap87 xa.xstring.tap88
+ xa.xstring.tap89 xa.xstring.tap90 xa.xstring.tap91 xa.xstring.tap92
+ xa.xstring.tap93 xa.xstring.tap94 xa.xstring.tap95 xa.xstring.tap96
+ xa.xstring.tap97 xa.xstring.tap98 xa.xstring.tap99 xa.xstring.tap100
+ xa.xstring.tap101 xa.xstring.tap102 xa.xstring.tap103 xa.xstring.tap104
+ xa.xstring.tap105 xa.xstring.tap106 xa.xstring.tap107 xa.xstring.tap108
+ xa.xstring.tap109 xa.xstring.tap110 xa.xstring.tap111 xa.xstring.tap112
+ xa.xstring.tap113 xa.xstring.tap114 xa.xstring.tap115 xa.vthtop )
foreach temperature 20 30
  option temp = $temperature
  tran 50n 130u
  meas tran t_release when v(ramp_rst)=0.5 fall=1
  meas tran t_trip    when v(trip)=0.5 rise=1
  let trip_counts = (t_trip - t_release) * 8e6
  let counts = vector(32)
  let code = 0
  foreach tap $taps
    meas tran t_cross when v(xa.vramp)=v($tap) rise=1 td=$&t_release
    let counts[code] = (t_cross - t_release) * 8e6
    let code = code + 1
  end
end

* counts per kelvin, and the LSB in kelvin
* The runs at 20 and 30 C are the plots tran1 and tran2.
let slope = (tran2.counts - tran1.counts) / 10
let lsb = 1 / slope
let lsb_c = maximum(lsb)
let lsb_g0_c = lsb[0]
let lsb_g31_c = lsb[31]
let lsb_trip_c = 10 / (tran2.trip_counts - tran1.trip_counts)
echo "lsb_g0_c = $&lsb_g0_c"
echo "lsb_g31_c = $&lsb_g31_c"
echo "lsb_trip_c = $&lsb_trip_c"
echo "lsb_c = $&lsb_c"
.endc
.end
