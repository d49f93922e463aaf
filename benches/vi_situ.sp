Bertemp V-to-I converter in situ
* ----------------------------------------------------------------------------
* vi_situ.sp    V-to-I converter leakage in the analog section
* ----------------------------------------------------------------------------

* The analog section as in recip_situ, with an ammeter in R1 as well, so
* the sink current can be held against the R1 current at the node voltages
* of a conversion.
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
xvi     vdda 0 aen aenb ib_vi gate r1drv ia_vi vi_mirror
xstring vdda 0 r1top vthtop vth g0 g1 g2 g3 g4 rstring
xdut    vdda 0 aen aenb ia ib_rcp1 ib_rcp2 vramp recip
xitc    vdda 0 aen aenb ramp_rst ib_vth vramp vthtop itc
xcomp   vdda 0 aen aenb ib_comp vramp vth trip comparator
xtrip   trip_logic trip vddd 0 sg13g2_buf_1

* port ammeters
via   ia_vi     ia      0
vir1  ib_rcp1_b ib_rcp1 0
vir2  ib_rcp2_b ib_rcp2 0
vr1   r1drv     r1top   0
rhold vramp vramp_hold 10k
vhold vramp_hold 0 {v_hold}

.control
set num_threads=1
option numdgt=9

save v(vptat) v(ia) v(r1top) v(xvi.sinkin) i(via) i(vr1)
save @n.xvi.xmdrv.nsg13_lv_pmos[ijd] @n.xvi.xmdrv.nsg13_lv_pmos[ijs]
save @n.xvi.xmdrvc.nsg13_lv_pmos[ijd] @n.xvi.xmdrvc.nsg13_lv_pmos[ijs]
save @n.xvi.xmcopy.nsg13_lv_pmos[ijd] @n.xvi.xmcopy.nsg13_lv_pmos[ijs]
save @n.xvi.xmcopyc.nsg13_lv_pmos[ijd] @n.xvi.xmcopyc.nsg13_lv_pmos[ijs]
save @n.xvi.xmsinc.nsg13_hv_nmos[ijd] @n.xvi.xmsinc.nsg13_hv_nmos[ijs]
save @n.xvi.xmsinb.nsg13_lv_nmos[ijd] @n.xvi.xmsinb.nsg13_lv_nmos[ijs]
save @n.xvi.xmsoutc.nsg13_hv_nmos[ijd] @n.xvi.xmsoutc.nsg13_hv_nmos[ijs]
save @n.xvi.xmsoutb.nsg13_lv_nmos[ijd] @n.xvi.xmsoutb.nsg13_lv_nmos[ijs]
save @n.xvi.xswsin.nsg13_hv_nmos[ijd] @n.xvi.xswsin.nsg13_hv_nmos[ijs]
save @n.xvi.xswia.nsg13_hv_nmos[ijd] @n.xvi.xswia.nsg13_hv_nmos[ijs]

* ----------------------------------------------------------------------------
* Temperature sweep
* ----------------------------------------------------------------------------
* Down from 125 C as in recip_situ. Points: 125 (0), 105 (4), 25 (20), -40 (33).
dc temp 125 -40 -5
let iap = -i(via)
let ir1 = i(vr1)

let ld_drv = -@n.xvi.xmdrv.nsg13_lv_pmos[ijd]
let ls_drv = -@n.xvi.xmdrv.nsg13_lv_pmos[ijs]
let ld_drvc = -@n.xvi.xmdrvc.nsg13_lv_pmos[ijd]
let ls_drvc = -@n.xvi.xmdrvc.nsg13_lv_pmos[ijs]
let ld_copy = -@n.xvi.xmcopy.nsg13_lv_pmos[ijd]
let ls_copy = -@n.xvi.xmcopy.nsg13_lv_pmos[ijs]
let ld_copyc = -@n.xvi.xmcopyc.nsg13_lv_pmos[ijd]
let ls_copyc = -@n.xvi.xmcopyc.nsg13_lv_pmos[ijs]
let ld_sinc = -@n.xvi.xmsinc.nsg13_hv_nmos[ijd]
let ls_sinc = -@n.xvi.xmsinc.nsg13_hv_nmos[ijs]
let ld_sinb = -@n.xvi.xmsinb.nsg13_lv_nmos[ijd]
let ls_sinb = -@n.xvi.xmsinb.nsg13_lv_nmos[ijs]
let ld_soutc = -@n.xvi.xmsoutc.nsg13_hv_nmos[ijd]
let ls_soutc = -@n.xvi.xmsoutc.nsg13_hv_nmos[ijs]
let ld_soutb = -@n.xvi.xmsoutb.nsg13_lv_nmos[ijd]
let ls_soutb = -@n.xvi.xmsoutb.nsg13_lv_nmos[ijs]
let ld_swsin = -@n.xvi.xswsin.nsg13_hv_nmos[ijd]
let ls_swsin = -@n.xvi.xswsin.nsg13_hv_nmos[ijs]
let ld_swia = -@n.xvi.xswia.nsg13_hv_nmos[ijd]
let ls_swia = -@n.xvi.xswia.nsg13_hv_nmos[ijs]

* ----------------------------------------------------------------------------
* Departures from a line through 25 and 105 C
* ----------------------------------------------------------------------------
* Ia/V_PTAT splits into r1 (the R1 current over V_PTAT, which holds R1's
* nonlinearity and the op-amp's offset) and mirror (four times Ia over the
* R1 current, which holds every vi_mirror junction).
let vi = iap/v(vptat)
let vi_dev_m40_pct = (vi[33]/(vi[20] + (vi[4] - vi[20])*(-65/80)) - 1)*100
let vi_dev_125_pct = (vi[0]/(vi[20] + (vi[4] - vi[20])*(100/80)) - 1)*100
echo "vi_dev_m40_pct = $&vi_dev_m40_pct"
echo "vi_dev_125_pct = $&vi_dev_125_pct"
let r1 = ir1/v(vptat)
let r1_dev_m40_pct = (r1[33]/(r1[20] + (r1[4] - r1[20])*(-65/80)) - 1)*100
let r1_dev_125_pct = (r1[0]/(r1[20] + (r1[4] - r1[20])*(100/80)) - 1)*100
echo "r1_dev_m40_pct = $&r1_dev_m40_pct"
echo "r1_dev_125_pct = $&r1_dev_125_pct"
let mirror = 4*iap/ir1
let mirror_dev_m40_pct = (mirror[33]/(mirror[20] + (mirror[4] - mirror[20])*(-65/80)) - 1)*100
let mirror_dev_125_pct = (mirror[0]/(mirror[20] + (mirror[4] - mirror[20])*(100/80)) - 1)*100
echo "mirror_dev_m40_pct = $&mirror_dev_m40_pct"
echo "mirror_dev_125_pct = $&mirror_dev_125_pct"
set vi_m40 = $&vi_dev_m40_pct
set vi_125 = $&vi_dev_125_pct

* ----------------------------------------------------------------------------
* Junction leakage per device
* ----------------------------------------------------------------------------
* Reverse current of each drain (ld_) and source (ls_) junction in percent of
* the sink current at 25, 105 and 125 C. A PMOS junction adds current to its
* node and an NMOS junction takes current from it.
let ia_na_125 = iap[0]*1e9
let v_sinkin_125 = v(xvi.sinkin)[0]
let v_ia_125 = v(ia)[0]
let v_r1top_125 = v(r1top)[0]
echo "ia_na_125 = $&ia_na_125"
echo "v_sinkin_125 = $&v_sinkin_125"
echo "v_ia_125 = $&v_ia_125"
echo "v_r1top_125 = $&v_r1top_125"
foreach junction ld_drv ls_drv ld_drvc ls_drvc ld_copy ls_copy ld_copyc ls_copyc ld_sinc ls_sinc ld_sinb ls_sinb ld_soutc ls_soutc ld_soutb ls_soutb ld_swsin ls_swsin ld_swia ls_swia
  let share = $junction/iap*100
  let at_25 = share[20]
  let at_105 = share[4]
  let at_125 = share[0]
  echo "pct25_$junction = $&at_25"
  echo "pct105_$junction = $&at_105"
  echo "pct125_$junction = $&at_125"
end

* ----------------------------------------------------------------------------
* The same sweep with the vi_mirror junctions off
* ----------------------------------------------------------------------------
* SWJUNCAP = 0 takes the junction current and charge out of each device's own
* model copy. What the departure loses is the share of the junctions.
altermod xvi.xmdrv:sg13g2_lv_pmos_psp swjuncap=0
altermod xvi.xmdrvc:sg13g2_lv_pmos_psp swjuncap=0
altermod xvi.xmcopy:sg13g2_lv_pmos_psp swjuncap=0
altermod xvi.xmcopyc:sg13g2_lv_pmos_psp swjuncap=0
altermod xvi.xmbin:sg13g2_lv_pmos_psp swjuncap=0
altermod xvi.xmbn:sg13g2_lv_pmos_psp swjuncap=0
altermod xvi.xmrsc:sg13g2_hv_nmos_psp swjuncap=0
altermod xvi.xmrdrv:sg13g2_lv_pmos_psp swjuncap=0
altermod xvi.xmrcas:sg13g2_lv_pmos_psp swjuncap=0
altermod xvi.xmnbc:sg13g2_hv_nmos_psp swjuncap=0
altermod xvi.xmsinc:sg13g2_hv_nmos_psp swjuncap=0
altermod xvi.xmsinb:sg13g2_lv_nmos_psp swjuncap=0
altermod xvi.xmsoutc:sg13g2_hv_nmos_psp swjuncap=0
altermod xvi.xmsoutb:sg13g2_lv_nmos_psp swjuncap=0
altermod xvi.xswbin:sg13g2_hv_pmos_psp swjuncap=0
altermod xvi.xswvbc:sg13g2_hv_pmos_psp swjuncap=0
altermod xvi.xswcs:sg13g2_hv_pmos_psp swjuncap=0
altermod xvi.xswbcn:sg13g2_hv_nmos_psp swjuncap=0
altermod xvi.xswvbn:sg13g2_hv_nmos_psp swjuncap=0
altermod xvi.xswsin:sg13g2_hv_nmos_psp swjuncap=0
altermod xvi.xswia:sg13g2_hv_nmos_psp swjuncap=0
dc temp 125 -40 -5
let iap = -i(via)
let ir1 = i(vr1)
let vi = iap/v(vptat)
let nojunc_vi_dev_m40_pct = (vi[33]/(vi[20] + (vi[4] - vi[20])*(-65/80)) - 1)*100
let nojunc_vi_dev_125_pct = (vi[0]/(vi[20] + (vi[4] - vi[20])*(100/80)) - 1)*100
echo "nojunc_vi_dev_m40_pct = $&nojunc_vi_dev_m40_pct"
echo "nojunc_vi_dev_125_pct = $&nojunc_vi_dev_125_pct"
let r1 = ir1/v(vptat)
let nojunc_r1_dev_m40_pct = (r1[33]/(r1[20] + (r1[4] - r1[20])*(-65/80)) - 1)*100
let nojunc_r1_dev_125_pct = (r1[0]/(r1[20] + (r1[4] - r1[20])*(100/80)) - 1)*100
echo "nojunc_r1_dev_m40_pct = $&nojunc_r1_dev_m40_pct"
echo "nojunc_r1_dev_125_pct = $&nojunc_r1_dev_125_pct"
let mirror = 4*iap/ir1
let nojunc_mirror_dev_m40_pct = (mirror[33]/(mirror[20] + (mirror[4] - mirror[20])*(-65/80)) - 1)*100
let nojunc_mirror_dev_125_pct = (mirror[0]/(mirror[20] + (mirror[4] - mirror[20])*(100/80)) - 1)*100
echo "nojunc_mirror_dev_m40_pct = $&nojunc_mirror_dev_m40_pct"
echo "nojunc_mirror_dev_125_pct = $&nojunc_mirror_dev_125_pct"
let leak_dev_m40_pct = $vi_m40 - nojunc_vi_dev_m40_pct
let leak_dev_125_pct = $vi_125 - nojunc_vi_dev_125_pct
echo "leak_dev_m40_pct = $&leak_dev_m40_pct"
echo "leak_dev_125_pct = $&leak_dev_125_pct"
.endc
.end
