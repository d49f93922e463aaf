Bertemp threshold path at the supply extremes
* ----------------------------------------------------------------------------
* th_supply_dc.sp    Ramp end state at 1.08 and 1.32 V
* ----------------------------------------------------------------------------

* The analog section as in bertemp_analog, ramp node held near the threshold
* of the gain code, with ammeters on ib_vth and on the top of the R2 string.
.param v_hold=0.32 gain=31
.csparam hold={v_hold}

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

* ammeters
vmib  ib_vth   ib_vth_b 0
vmtop vthtop_i vthtop   0
ikick 0 vth 0
rhold vramp vramp_hold 10k
vhold vramp_hold 0 {v_hold}

.control
set num_threads=1
option numdgt=9

* ----------------------------------------------------------------------------
* Node state at each supply
* ----------------------------------------------------------------------------
* Each figure is printed at both supplies; the shift is 1.32 V less 1.08 V,
* relative for the currents and the threshold, in millivolts for the trip.
foreach tc 25 -40
  option temp=$tc
  foreach supply 1.08 1.32
    alter vdda dc=$supply
    alter vddd dc=$supply
    alter vhold dc=$&hold
    op
    let value = v(vth)
    echo "vth_$tc""_$supply = $&value"
    let value = v(vthtop)
    echo "vthtop_$tc""_$supply = $&value"
    let value = i(vmtop)
    echo "itop_$tc""_$supply = $&value"
    let value = i(vmib)
    echo "ivth_$tc""_$supply = $&value"
    let value = i(vhold)
    echo "ib_$tc""_$supply = $&value"
    let value = v(ib_vth)
    echo "v_ib_vth_$tc""_$supply = $&value"
    let value = v(xitc.n2)
    echo "v_n2_$tc""_$supply = $&value"
    let value = v(xitc.vsrc)
    echo "v_vsrc_$tc""_$supply = $&value"
    let value = v(xcomp.tail)
    echo "v_tail_$tc""_$supply = $&value"
    let value = v(xcomp.o1)
    echo "v_o1_$tc""_$supply = $&value"
    let value = v(xcomp.d1)
    echo "v_d1_$tc""_$supply = $&value"
    let value = v(xrecip.hs)
    echo "v_recip_hs_$tc""_$supply = $&value"
    let value = v(xbias.d4)
    echo "v_bias_d4_$tc""_$supply = $&value"

    * source resistance of vth, and the share of the tap tree
    dc ikick 0 100p 100p
    let value = (v(vth)[1] - v(vth)[0])/100p/1e6
    echo "r_vth_mohm_$tc""_$supply = $&value"
    let value = (v(vth)[1] - v(vth)[0] - v(vthtop)[1] + v(vthtop)[0])/100p/1e6
    echo "r_tree_code31_mohm_$tc""_$supply = $&value"

    * static trip level of the comparator against vth, ramp node swept
    let vlow = v(vth) - 0.01
    let vhigh = v(vth) + 0.01
    dc vhold $&vlow $&vhigh 0.05m
    let half = $supply/2
    meas dc vtrip when v(trip)=$&half cross=1
    let value = (vtrip - v(vth)[0])*1000
    echo "trip_offset_mv_$tc""_$supply = $&value"
  end
end
.endc
.end
