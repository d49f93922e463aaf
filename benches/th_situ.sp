Bertemp threshold path in situ
* ----------------------------------------------------------------------------
* th_situ.sp    Threshold current and tap unit in the analog section
* ----------------------------------------------------------------------------

* The analog section as in bertemp_analog, ramp node held at mid-ramp, with
* ammeters on ib_vth, on the top of the R2 string and on the top of R1.
.param v_hold=0.125 gain=0
.csparam vnom={vdd}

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
xstring vdda 0 r1top_s vthtop vth g0 g1 g2 g3 g4 rstring
xrecip  vdda 0 aen aenb ia ib_rcp1 ib_rcp2 vramp recip
xitc    vdda 0 aen aenb ramp_rst ib_vth vramp vthtop_i itc
xcomp   vdda 0 aen aenb ib_comp vramp vth trip comparator
xtrip   trip_logic trip vddd 0 sg13g2_buf_1

* ammeters
vmib  ib_vth   ib_vth_b 0
vmtop vthtop_i vthtop   0
vmr1  r1top    r1top_s  0
rhold vramp vramp_hold 10k
vhold vramp_hold 0 {v_hold}

.control
set num_threads=1
option numdgt=9

* ----------------------------------------------------------------------------
* Factors over temperature
* ----------------------------------------------------------------------------
* Down from 125 C, as in the model bench. Points: 125 (0), 105 (4), 25 (20),
* -40 (33). The tap unit is the least-squares slope over taps 85 to 116, as
* in the model fit, and is split into the bias copy (ib_vth over Iref), the
* mirror (string top over ib_vth), the string (unit per Ru over string top)
* and Ru itself, taken from R1.
dc temp 125 -40 -5
let iref_in = 100n - v(iref)/1g
let ivth = i(vmib)
let itop = i(vmtop)
let ru = v(r1top_s)/i(vmr1)/13
let unit = 0*ivth
foreach k 85 86 87 88 89 90 91 92 93 94 95 96 97 98 99 100 101 102 103 104 105 106 107 108 109 110 111 112 113 114 115
  let unit = unit + ($k - 100.5)*v(xstring.tap$k)
end
let unit = (unit + 15.5*v(vthtop))/2728
let f_unit = unit
let f_copy = ivth/iref_in
let f_mirror = itop/ivth
let f_string = unit/ru/itop
let f_ru = ru

* Departure from a line through 25 and 105 C at -40 and 125 C, and at 125 C
* from the quadratic through -40, 25 and 105 C, in percent.
foreach f f_unit f_copy f_mirror f_string f_ru
  let y = $f
  let line_m40 = y[20] + (y[4] - y[20])*(-65/80)
  let line_125 = y[20] + (y[4] - y[20])*(100/80)
  let quad_125 = 0.212202*y[33] - 0.634615*y[20] + 1.422414*y[4]
  let dev = (y[33]/line_m40 - 1)*100
  echo "$f""_line_m40_pct = $&dev"
  let dev = (y[0]/line_125 - 1)*100
  echo "$f""_line_125_pct = $&dev"
  let dev = (y[0]/quad_125 - 1)*100
  echo "$f""_hot_125_pct = $&dev"
end

let i25 = itop[20]
let v_ibvth = v(ib_vth)[33]
let v_top = v(vthtop)[33]
echo "itop25_na = $&i25"
echo "v_ib_vth_m40 = $&v_ibvth"
echo "v_vthtop_m40 = $&v_top"

* ----------------------------------------------------------------------------
* Leakage into the threshold path
* ----------------------------------------------------------------------------
* Each current in percent of the string current. For the mirror devices the
* drain current less the channel current, for the others the terminal
* current; the PSP outputs of a PMOS count current out of a terminal as
* positive. tree_bulk is the current that leaves the tap nodes through the
* bulk terminals of the tap tree.
foreach tc 105 125
  option temp=$tc
  op
  let itop = i(vmtop)
  let share = (@n.xitc.xm1.nsg13_lv_pmos[ide] - @n.xitc.xm1.nsg13_lv_pmos[ids])/itop*100
  echo "xm1_junction_pct_$tc = $&share"
  let share = (@n.xitc.xm2.nsg13_lv_pmos[ide] - @n.xitc.xm2.nsg13_lv_pmos[ids])/itop*100
  echo "xm2_junction_pct_$tc = $&share"
  let share = (@n.xitc.xm1c.nsg13_lv_pmos[ide] - @n.xitc.xm1c.nsg13_lv_pmos[ids])/itop*100
  echo "xm1c_junction_pct_$tc = $&share"
  let share = (@n.xitc.xm2c.nsg13_lv_pmos[ide] - @n.xitc.xm2c.nsg13_lv_pmos[ids])/itop*100
  echo "xm2c_junction_pct_$tc = $&share"
  let share = (@n.xitc.xm1.nsg13_lv_pmos[ige] + @n.xitc.xm2.nsg13_lv_pmos[ige])/itop*100
  echo "mirror_gate_pct_$tc = $&share"
  let share = (@n.xitc.xm1c.nsg13_lv_pmos[ige] + @n.xitc.xm2c.nsg13_lv_pmos[ige])/itop*100
  echo "cascode_gate_pct_$tc = $&share"
  let share = @n.xitc.xm2c.nsg13_lv_pmos[igd]/itop*100
  echo "xm2c_gate_drain_pct_$tc = $&share"
  let share = @n.xitc.xpd.nsg13_hv_nmos[ide]/itop*100
  echo "xpd_drain_pct_$tc = $&share"
  let share = @n.xitc.xsws.nsg13_hv_pmos[ibe]/itop*100
  echo "xsws_bulk_pct_$tc = $&share"
  let share = (@n.xbias.xc4.nsg13_lv_nmos[ide] - @n.xbias.xc4.nsg13_lv_nmos[ids])/itop*100
  echo "bias_xc4_junction_pct_$tc = $&share"
  let share = (@n.xbias.xo4.nsg13_lv_nmos[ide] - @n.xbias.xo4.nsg13_lv_nmos[ids])/itop*100
  echo "bias_xo4_junction_pct_$tc = $&share"
  let share = (i(vmib) - @n.xbias.xo4.nsg13_lv_nmos[ids])/itop*100
  echo "bias_sink_extra_pct_$tc = $&share"
  let tree_bulk = 0
  let tree_bulk = tree_bulk - @n.xstring.xs0_00_0.nsg13_hv_nmos[ibe]
  let tree_bulk = tree_bulk - @n.xstring.xs0_00_1.nsg13_hv_nmos[ibe]
  let tree_bulk = tree_bulk - @n.xstring.xs0_01_0.nsg13_hv_nmos[ibe]
  let tree_bulk = tree_bulk - @n.xstring.xs0_01_1.nsg13_hv_nmos[ibe]
  let tree_bulk = tree_bulk - @n.xstring.xs0_02_0.nsg13_hv_nmos[ibe]
  let tree_bulk = tree_bulk - @n.xstring.xs0_02_1.nsg13_hv_nmos[ibe]
  let tree_bulk = tree_bulk - @n.xstring.xs0_03_0.nsg13_hv_nmos[ibe]
  let tree_bulk = tree_bulk - @n.xstring.xs0_03_1.nsg13_hv_nmos[ibe]
  let tree_bulk = tree_bulk - @n.xstring.xs0_04_0.nsg13_hv_nmos[ibe]
  let tree_bulk = tree_bulk - @n.xstring.xs0_04_1.nsg13_hv_nmos[ibe]
  let tree_bulk = tree_bulk - @n.xstring.xs0_05_0.nsg13_hv_nmos[ibe]
  let tree_bulk = tree_bulk - @n.xstring.xs0_05_1.nsg13_hv_nmos[ibe]
  let tree_bulk = tree_bulk - @n.xstring.xs0_06_0.nsg13_hv_nmos[ibe]
  let tree_bulk = tree_bulk - @n.xstring.xs0_06_1.nsg13_hv_nmos[ibe]
  let tree_bulk = tree_bulk - @n.xstring.xs0_07_0.nsg13_hv_nmos[ibe]
  let tree_bulk = tree_bulk - @n.xstring.xs0_07_1.nsg13_hv_nmos[ibe]
  let tree_bulk = tree_bulk - @n.xstring.xs0_08_0.nsg13_hv_nmos[ibe]
  let tree_bulk = tree_bulk - @n.xstring.xs0_08_1.nsg13_hv_nmos[ibe]
  let tree_bulk = tree_bulk - @n.xstring.xs0_09_0.nsg13_hv_nmos[ibe]
  let tree_bulk = tree_bulk - @n.xstring.xs0_09_1.nsg13_hv_nmos[ibe]
  let tree_bulk = tree_bulk - @n.xstring.xs0_10_0.nsg13_hv_nmos[ibe]
  let tree_bulk = tree_bulk - @n.xstring.xs0_10_1.nsg13_hv_nmos[ibe]
  let tree_bulk = tree_bulk - @n.xstring.xs0_11_0.nsg13_hv_nmos[ibe]
  let tree_bulk = tree_bulk - @n.xstring.xs0_11_1.nsg13_hv_nmos[ibe]
  let tree_bulk = tree_bulk - @n.xstring.xs0_12_0.nsg13_hv_nmos[ibe]
  let tree_bulk = tree_bulk - @n.xstring.xs0_12_1.nsg13_hv_nmos[ibe]
  let tree_bulk = tree_bulk - @n.xstring.xs0_13_0.nsg13_hv_nmos[ibe]
  let tree_bulk = tree_bulk - @n.xstring.xs0_13_1.nsg13_hv_nmos[ibe]
  let tree_bulk = tree_bulk - @n.xstring.xs0_14_0.nsg13_hv_nmos[ibe]
  let tree_bulk = tree_bulk - @n.xstring.xs0_14_1.nsg13_hv_nmos[ibe]
  let tree_bulk = tree_bulk - @n.xstring.xs0_15_0.nsg13_hv_nmos[ibe]
  let tree_bulk = tree_bulk - @n.xstring.xs0_15_1.nsg13_hv_nmos[ibe]
  let tree_bulk = tree_bulk - @n.xstring.xs1_00_0.nsg13_hv_nmos[ibe]
  let tree_bulk = tree_bulk - @n.xstring.xs1_00_1.nsg13_hv_nmos[ibe]
  let tree_bulk = tree_bulk - @n.xstring.xs1_01_0.nsg13_hv_nmos[ibe]
  let tree_bulk = tree_bulk - @n.xstring.xs1_01_1.nsg13_hv_nmos[ibe]
  let tree_bulk = tree_bulk - @n.xstring.xs1_02_0.nsg13_hv_nmos[ibe]
  let tree_bulk = tree_bulk - @n.xstring.xs1_02_1.nsg13_hv_nmos[ibe]
  let tree_bulk = tree_bulk - @n.xstring.xs1_03_0.nsg13_hv_nmos[ibe]
  let tree_bulk = tree_bulk - @n.xstring.xs1_03_1.nsg13_hv_nmos[ibe]
  let tree_bulk = tree_bulk - @n.xstring.xs1_04_0.nsg13_hv_nmos[ibe]
  let tree_bulk = tree_bulk - @n.xstring.xs1_04_1.nsg13_hv_nmos[ibe]
  let tree_bulk = tree_bulk - @n.xstring.xs1_05_0.nsg13_hv_nmos[ibe]
  let tree_bulk = tree_bulk - @n.xstring.xs1_05_1.nsg13_hv_nmos[ibe]
  let tree_bulk = tree_bulk - @n.xstring.xs1_06_0.nsg13_hv_nmos[ibe]
  let tree_bulk = tree_bulk - @n.xstring.xs1_06_1.nsg13_hv_nmos[ibe]
  let tree_bulk = tree_bulk - @n.xstring.xs1_07_0.nsg13_hv_nmos[ibe]
  let tree_bulk = tree_bulk - @n.xstring.xs1_07_1.nsg13_hv_nmos[ibe]
  let tree_bulk = tree_bulk - @n.xstring.xs2_00_0.nsg13_hv_nmos[ibe]
  let tree_bulk = tree_bulk - @n.xstring.xs2_00_1.nsg13_hv_nmos[ibe]
  let tree_bulk = tree_bulk - @n.xstring.xs2_01_0.nsg13_hv_nmos[ibe]
  let tree_bulk = tree_bulk - @n.xstring.xs2_01_1.nsg13_hv_nmos[ibe]
  let tree_bulk = tree_bulk - @n.xstring.xs2_02_0.nsg13_hv_nmos[ibe]
  let tree_bulk = tree_bulk - @n.xstring.xs2_02_1.nsg13_hv_nmos[ibe]
  let tree_bulk = tree_bulk - @n.xstring.xs2_03_0.nsg13_hv_nmos[ibe]
  let tree_bulk = tree_bulk - @n.xstring.xs2_03_1.nsg13_hv_nmos[ibe]
  let tree_bulk = tree_bulk - @n.xstring.xs3_00_0.nsg13_hv_nmos[ibe]
  let tree_bulk = tree_bulk - @n.xstring.xs3_00_1.nsg13_hv_nmos[ibe]
  let tree_bulk = tree_bulk - @n.xstring.xs3_01_0.nsg13_hv_nmos[ibe]
  let tree_bulk = tree_bulk - @n.xstring.xs3_01_1.nsg13_hv_nmos[ibe]
  let tree_bulk = tree_bulk - @n.xstring.xs4_00_0.nsg13_hv_nmos[ibe]
  let tree_bulk = tree_bulk - @n.xstring.xs4_00_1.nsg13_hv_nmos[ibe]
  let share = tree_bulk/itop*100
  echo "tree_bulk_pct_$tc = $&share"
  let share = @n.xstring.xs0_15_1.nsg13_hv_nmos[ibe]/itop*100
  echo "tree_top_leaf_bulk_pct_$tc = $&share"
  let share = @n.xcomp.xinn.nsg13_lv_pmos[ige]/itop*100
  echo "comparator_gate_pct_$tc = $&share"
end
.endc
.end
