* ----------------------------------------------------------------------------
* bertemp_analog.sp    Analog section of the temperature sensor
* ----------------------------------------------------------------------------

.subckt bertemp_analog vdda vss aen aenb ramp_rst iref g0 g1 g2 g3 g4 trip

* bias currents
xbias   vdda vss aen aenb iref ib_opamp ib_vi ib_comp ib_vth ib_rcp1 ib_rcp2 bias

* PTAT voltage
xptat   vdda vss aen aenb vptat ptat_core

* voltage to current, Ia = vptat/R1
xopamp  vdda vss aen aenb ib_opamp r1top vptat gate opamp
xvi     vdda vss aen aenb ib_vi gate r1top ia vi_mirror
xstring vdda vss r1top vthtop vth g0 g1 g2 g3 g4 rstring

* reciprocal, Ib = Iref^2/Ia
xrecip  vdda vss aen aenb ia ib_rcp1 ib_rcp2 vramp recip

* current to time
xitc    vdda vss aen aenb ramp_rst ib_vth vramp vthtop itc
xcomp   vdda vss aen aenb ib_comp vramp vth trip comparator

.ends bertemp_analog
