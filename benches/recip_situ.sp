Bertemp reciprocal loop in situ
* ----------------------------------------------------------------------------
* recip_situ.sp    Reciprocal loop with its real sinks and neighbours
* ----------------------------------------------------------------------------

* The analog section as in bertemp_analog, with the ramp node held at
* mid-ramp and ammeters on every port of the reciprocal block, so the loop
* runs at the node voltages of a conversion.
.param v_hold=0.125
.csparam vnom={vdd}

* supplies and reference current
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
iref 0 iref 100n
rref iref 0 1g
cref iref 0 1p

* enable on, ramp reset low, gain code 15
ven  en_source  0 {vdd}
ren  en_source  en_pin  1k
vrst rst_source 0 0
rrst rst_source rst_pin 1k
xaen  aen      en_pin  vddd 0 sg13g2_buf_1
xaenb aenb     aen     vddd 0 sg13g2_inv_1
xrst  ramp_rst rst_pin vddd 0 sg13g2_buf_1
vg0 g0_source 0 {vdd}
vg1 g1_source 0 {vdd}
vg2 g2_source 0 {vdd}
vg3 g3_source 0 {vdd}
vg4 g4_source 0 0
rg0 g0_source g0 1k
rg1 g1_source g1 1k
rg2 g2_source g2 1k
rg3 g3_source g3 1k
rg4 g4_source g4 1k

* analog section
xbias   vdda 0 aen aenb iref ib_opamp ib_vi ib_comp ib_vth ib_rcp1_b ib_rcp2_b bias
xptat   vdda 0 aen aenb vptat ptat_core
xopamp  vdda 0 aen aenb ib_opamp r1top vptat gate opamp
xvi     vdda 0 aen aenb ib_vi gate r1top ia_vi vi_mirror
xstring vdda 0 r1top vthtop vth g0 g1 g2 g3 g4 rstring
xdut    vdda 0 aen aenb ia ib_rcp1 ib_rcp2 vramp recip
xitc    vdda 0 aen aenb ramp_rst ib_vth vramp vthtop itc
xcomp   vdda 0 aen aenb ib_comp vramp vth trip comparator
xtrip   trip_logic trip vddd 0 sg13g2_buf_1

* port ammeters
via   ia_vi     ia      0
vir1  ib_rcp1_b ib_rcp1 0
vir2  ib_rcp2_b ib_rcp2 0
rhold vramp vramp_hold 10k
vhold vramp_hold 0 {v_hold}

.control
set num_threads=1
option numdgt=9

* ----------------------------------------------------------------------------
* Factors over temperature
* ----------------------------------------------------------------------------
* The sweep runs down from 125 C, because an operating point found the PTAT
* generator off at ss and -40 C. Points: 125 (0), 105 (4), 25 (20), -40 (33).
dc temp 125 -40 -5
let iref_in = 100n - v(iref)/1g
let iap  = -i(via)
let ir1  = -i(vir1)
let ir2  = -i(vir2)
let ib   = i(vhold)
let loop = iap*ib/(4*ir1*ir2)
let bias = ir1*ir2/(iref_in*iref_in)
let rcp  = iap*ib
let refs = iref_in*iref_in

* Each factor is a ratio, so its departure from a line through 25 and 105 C
* is given in percent at -40 and 125 C.
let loop_dev_m40_pct = (loop[33]/(loop[20] + (loop[4] - loop[20])*(-65/80)) - 1)*100
let loop_dev_125_pct = (loop[0]/(loop[20] + (loop[4] - loop[20])*(100/80)) - 1)*100
echo "loop_dev_m40_pct = $&loop_dev_m40_pct"
echo "loop_dev_125_pct = $&loop_dev_125_pct"
let bias_dev_m40_pct = (bias[33]/(bias[20] + (bias[4] - bias[20])*(-65/80)) - 1)*100
let bias_dev_125_pct = (bias[0]/(bias[20] + (bias[4] - bias[20])*(100/80)) - 1)*100
echo "bias_dev_m40_pct = $&bias_dev_m40_pct"
echo "bias_dev_125_pct = $&bias_dev_125_pct"
let refs_dev_m40_pct = (refs[33]/(refs[20] + (refs[4] - refs[20])*(-65/80)) - 1)*100
let refs_dev_125_pct = (refs[0]/(refs[20] + (refs[4] - refs[20])*(100/80)) - 1)*100
echo "refs_dev_m40_pct = $&refs_dev_m40_pct"
echo "refs_dev_125_pct = $&refs_dev_125_pct"
let rcp_dev_m40_pct = (rcp[33]/(rcp[20] + (rcp[4] - rcp[20])*(-65/80)) - 1)*100
let rcp_dev_125_pct = (rcp[0]/(rcp[20] + (rcp[4] - rcp[20])*(100/80)) - 1)*100
echo "rcp_dev_m40_pct = $&rcp_dev_m40_pct"
echo "rcp_dev_125_pct = $&rcp_dev_125_pct"

let v_ia   = v(ia)[0]
let v_rcp1 = v(ib_rcp1)[0]
let v_rcp2 = v(ib_rcp2)[0]
let v_top  = v(xdut.top)[0]
let v_mid  = v(xdut.mid)[0]
let v_cdr  = v(xdut.cdr)[0]
let v_out  = v(xdut.out)[0]
let i125_a = iap[0]
let i125_b = ib[0]
let i125_r1 = ir1[0]
let i125_r2 = ir2[0]
echo "i125_a = $&i125_a"
echo "i125_b = $&i125_b"
echo "i125_r1 = $&i125_r1"
echo "i125_r2 = $&i125_r2"
echo "v125_ia = $&v_ia"
echo "v125_rcp1 = $&v_rcp1"
echo "v125_rcp2 = $&v_rcp2"
echo "v125_top = $&v_top"
echo "v125_mid = $&v_mid"
echo "v125_cdr = $&v_cdr"
echo "v125_out = $&v_out"
let m40_rcp1 = v(ib_rcp1)[33]
let m40_rcp2 = v(ib_rcp2)[33]
let m40_ia   = v(ia)[33]
let m40_mid  = v(xdut.mid)[33]
let m40_cdr  = v(xdut.cdr)[33]
let m40_topf = v(xdut.topf)[33]
let m40_top = v(xdut.top)[33]
echo "vm40_ia = $&m40_ia"
echo "vm40_rcp1 = $&m40_rcp1"
echo "vm40_rcp2 = $&m40_rcp2"
echo "vm40_mid = $&m40_mid"
echo "vm40_cdr = $&m40_cdr"
echo "vm40_topf = $&m40_topf"
echo "vm40_top = $&m40_top"
* ----------------------------------------------------------------------------
* Drain junction leakage of the loop devices
* ----------------------------------------------------------------------------
* The drain current less the channel current of each loop device, in percent
* of its channel current, at 105 and 125 C. A leak takes current from the
* diodes A and B and from C, and adds it to the output of D, so the product
* moves by leak_d + leak_a - leak_b - leak_c. The PSP outputs of a PMOS count
* current out of a terminal as positive.
foreach tc 105 125
  option temp=$tc
  op
  let share_pct = (@n.xdut.xa.nsg13_lv_pmos[ide]/@n.xdut.xa.nsg13_lv_pmos[ids] - 1)*100
  echo "leak_a_pct_$tc = $&share_pct"
  let share_pct = (@n.xdut.xb.nsg13_lv_pmos[ide]/@n.xdut.xb.nsg13_lv_pmos[ids] - 1)*100
  echo "leak_b_pct_$tc = $&share_pct"
  let share_pct = (@n.xdut.xc.nsg13_lv_pmos[ide]/@n.xdut.xc.nsg13_lv_pmos[ids] - 1)*100
  echo "leak_c_pct_$tc = $&share_pct"
  let share_pct = (@n.xdut.xd.nsg13_lv_pmos[ide]/@n.xdut.xd.nsg13_lv_pmos[ids] - 1)*100
  echo "leak_d_pct_$tc = $&share_pct"
end

* ----------------------------------------------------------------------------
* Supply at 25 C
* ----------------------------------------------------------------------------
* Relative change of each port current and of the loop factor from 1.08 to
* 1.32 V, in percent.
option temp=25
alter vdda dc=1.08
alter vddd dc=1.08
alter ven dc=1.08
alter vg0 dc=1.08
alter vg1 dc=1.08
alter vg2 dc=1.08
alter vg3 dc=1.08
op
let tmp = -i(via)
set sa_low = $&tmp
let tmp = -i(vir1)
set sr1_low = $&tmp
let tmp = -i(vir2)
set sr2_low = $&tmp
let tmp = i(vhold)
set sb_low = $&tmp
let tmp = v(vptat)
set sp_low = $&tmp
let tmp = v(r1top)
set st_low = $&tmp
alter vdda dc=1.32
alter vddd dc=1.32
alter ven dc=1.32
alter vg0 dc=1.32
alter vg1 dc=1.32
alter vg2 dc=1.32
alter vg3 dc=1.32
op
let tmp = -i(via)
set sa_high = $&tmp
let tmp = -i(vir1)
set sr1_high = $&tmp
let tmp = -i(vir2)
set sr2_high = $&tmp
let tmp = i(vhold)
set sb_high = $&tmp
let tmp = v(vptat)
set sp_high = $&tmp
let tmp = v(r1top)
set st_high = $&tmp
let vsup_ia_pct   = ($sa_high/$sa_low - 1)*100
let vsup_rcp1_pct = ($sr1_high/$sr1_low - 1)*100
let vsup_rcp2_pct = ($sr2_high/$sr2_low - 1)*100
let vsup_ib_pct   = ($sb_high/$sb_low - 1)*100
let vsup_vptat_pct = ($sp_high/$sp_low - 1)*100
let vsup_r1top_pct = ($st_high/$st_low - 1)*100
let vsup_loop_pct = (($sa_high*$sb_high/($sr1_high*$sr2_high))/($sa_low*$sb_low/($sr1_low*$sr2_low)) - 1)*100
echo "vsup_ia_pct = $&vsup_ia_pct"
echo "vsup_rcp1_pct = $&vsup_rcp1_pct"
echo "vsup_rcp2_pct = $&vsup_rcp2_pct"
echo "vsup_ib_pct = $&vsup_ib_pct"
echo "vsup_vptat_pct = $&vsup_vptat_pct"
echo "vsup_r1top_pct = $&vsup_r1top_pct"
echo "vsup_loop_pct = $&vsup_loop_pct"
.endc
.end
