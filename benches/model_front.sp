Bertemp model terms from the analog section
* ----------------------------------------------------------------------------
* model_front.sp    Analog section transfer and wake-up, ramp node held
* ----------------------------------------------------------------------------

* The leaf blocks come from the netlist that the model bench includes. They
* are wired as in bertemp_analog, except that the ramp node is held by a
* source, whose current is the charging current, and Ia passes an ammeter.
.param v_hold=0.125 t_wake=20u
.csparam hold={v_hold}
.csparam wake={t_wake}
.csparam vnom={vdd}

* supplies and reference current
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
iref 0 iref 100n
rref iref 0 1g
cref iref 0 1p

* enable from 1 us in a transient, on in DC; ramp reset held low
ven  en_source  0 dc {vdd} pwl(0 0 1u 0 1.002u {vdd})
ren  en_source  en_pin  1k
vrst rst_source 0 0
rrst rst_source rst_pin 1k
xaen  aen      en_pin  vddd 0 sg13g2_buf_1
xaenb aenb     aen     vddd 0 sg13g2_inv_1
xrst  ramp_rst rst_pin vddd 0 sg13g2_buf_1

* gain code 0; every tap of R2 is read directly
vgain gain_source 0 0
rg0 gain_source g0 1k
rg1 gain_source g1 1k
rg2 gain_source g2 1k
rg3 gain_source g3 1k
rg4 gain_source g4 1k

* analog section
xbias   vdda 0 aen aenb iref ib_opamp ib_vi ib_comp ib_vth ib_rcp1 ib_rcp2 bias
xptat   vdda 0 aen aenb vptat ptat_core
xopamp  vdda 0 aen aenb ib_opamp r1top vptat gate opamp
xvi     vdda 0 aen aenb ib_vi gate r1top ia_vi vi_mirror
via     ia_vi ia 0
xstring vdda 0 r1top vthtop vth g0 g1 g2 g3 g4 rstring
xrecip  vdda 0 aen aenb ia ib_rcp1 ib_rcp2 vramp recip
xitc    vdda 0 aen aenb ramp_rst ib_vth vramp vthtop itc
xcomp   vdda 0 aen aenb ib_comp vramp vth trip comparator
xtrip   trip_logic trip vddd 0 sg13g2_buf_1
* The 10 kohm damps the trapezoidal ringing of the ramp capacitor's current
* against the ideal source; it moves the node by 0.2 mV at most.
rhold   vramp vramp_hold 10k
vhold   vramp_hold 0 {v_hold}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* ----------------------------------------------------------------------------
* Wake-up at the corner's temperature, ramp held in reset at 0 V
* ----------------------------------------------------------------------------
* The last 5 us give the final current, because an operating point found the
* PTAT generator off at ss and -40 C.
alter vhold dc=0
alter vrst dc=$&vnom
tran 100n 61u
let t_on = 1u
let t_release = t_on + wake
let t_before = t_release - 0.5u
let t_after = t_release + 0.5u
meas tran ib_wake avg i(vhold) from=$&t_before to=$&t_after
meas tran ib_after avg i(vhold) from=$&t_release to=56u
meas tran ib_final avg i(vhold) from=56u to=61u
let span = 56u - t_release
echo "wake_current = $&ib_wake"
echo "wake_mean = $&ib_after"
echo "wake_span = $&span"
echo "wake_final = $&ib_final"

* ----------------------------------------------------------------------------
* Transfer over temperature, ramp node at mid-ramp
* ----------------------------------------------------------------------------
* The ramp node sits at half the threshold, where the charging current equals
* its mean over a ramp for a linear output conductance. The sweeps run down
* from 125 C: from -40 C at ss the first operating point found the PTAT
* generator off.
alter vrst dc=0
alter vhold dc=$&hold
dc temp 125 -40 -5
wrdata model_front_dc.txt vptat i(via) i(vhold) xstring.tap85 xstring.tap86 xstring.tap87 xstring.tap88 xstring.tap89 xstring.tap90 xstring.tap91 xstring.tap92 xstring.tap93 xstring.tap94 xstring.tap95 xstring.tap96 xstring.tap97 xstring.tap98 xstring.tap99 xstring.tap100 xstring.tap101 xstring.tap102 xstring.tap103 xstring.tap104 xstring.tap105 xstring.tap106 xstring.tap107 xstring.tap108 xstring.tap109 xstring.tap110 xstring.tap111 xstring.tap112 xstring.tap113 xstring.tap114 xstring.tap115 vthtop

* ----------------------------------------------------------------------------
* Supply extremes
* ----------------------------------------------------------------------------
* Steps of 55 K lost the PTAT generator at -40 C, ss and 1.08 V, with the
* 100 nA translinear sinks; 15 K steps keep every point on the working branch.
alter vdda dc=1.08
alter vddd dc=1.08
dc temp 125 -40 -15
wrdata model_front_low.txt i(vhold) vthtop
alter vdda dc=1.32
alter vddd dc=1.32
dc temp 125 -40 -15
wrdata model_front_high.txt i(vhold) vthtop
.endc
.end
