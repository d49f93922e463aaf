Bertemp PTAT core in situ
* ----------------------------------------------------------------------------
* ptat_situ.sp    PTAT core leakage and hot-end departure in situ
* ----------------------------------------------------------------------------

* The analog section as in bertemp_analog, with the ramp node held at
* mid-ramp, so the PTAT core drives its real load at the node voltages of a
* conversion. Device probes need the schematic core (--schematic).
.param v_hold=0.125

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
xbias   vdda 0 aen aenb iref ib_opamp ib_vi ib_comp ib_vth ib_rcp1 ib_rcp2 bias
xptat   vdda 0 aen aenb vptat ptat_core
xopamp  vdda 0 aen aenb ib_opamp r1top vptat gate opamp
xvi     vdda 0 aen aenb ib_vi gate r1top ia vi_mirror
xstring vdda 0 r1top vthtop vth g0 g1 g2 g3 g4 rstring
xrecip  vdda 0 aen aenb ia ib_rcp1 ib_rcp2 vramp recip
xitc    vdda 0 aen aenb ramp_rst ib_vth vramp vthtop itc
xcomp   vdda 0 aen aenb ib_comp vramp vth trip comparator
xtrip   trip_logic trip vddd 0 sg13g2_buf_1
rhold   vramp vramp_hold 10k
vhold   vramp_hold 0 {v_hold}

.control
set num_threads=1
option numdgt=9

* ----------------------------------------------------------------------------
* Sweep
* ----------------------------------------------------------------------------
* Down from 125 C, because an operating point found the core off at ss and
* -40 C. Points: 125 (0), 105 (4), 25 (20), -40 (33).
save v(vptat) v(xptat.vsw) v(xptat.pg) v(xptat.dc1) v(xptat.dc7) v(xptat.dc8) @n.xptat.xms1.nsg13_lv_nmos[ids] @n.xptat.xms2.nsg13_lv_nmos[ids] @n.xptat.xm1.nsg13_lv_nmos[ids] @n.xptat.xm1.nsg13_lv_nmos[ijd] @n.xptat.xm1.nsg13_lv_nmos[ijs] @n.xptat.xm2.nsg13_lv_nmos[ids] @n.xptat.xm2.nsg13_lv_nmos[ijd] @n.xptat.xm2.nsg13_lv_nmos[ijs] @n.xptat.xmc1.nsg13_lv_nmos[ids] @n.xptat.xmc1.nsg13_lv_nmos[ijd] @n.xptat.xmc1.nsg13_lv_nmos[ijs] @n.xptat.xmc2.nsg13_lv_nmos[ids] @n.xptat.xmc2.nsg13_lv_nmos[ijd] @n.xptat.xmc2.nsg13_lv_nmos[ijs] @n.xptat.xmc3.nsg13_lv_nmos[ids] @n.xptat.xmc3.nsg13_lv_nmos[ijd] @n.xptat.xmc3.nsg13_lv_nmos[ijs] @n.xptat.xm7.nsg13_lv_nmos[ids] @n.xptat.xm7.nsg13_lv_nmos[ijd] @n.xptat.xm7.nsg13_lv_nmos[ijs] @n.xptat.xm8.nsg13_lv_nmos[ids] @n.xptat.xm8.nsg13_lv_nmos[ijd] @n.xptat.xm8.nsg13_lv_nmos[ijs] @n.xptat.xmc7.nsg13_lv_nmos[ids] @n.xptat.xmc7.nsg13_lv_nmos[ijd] @n.xptat.xmc7.nsg13_lv_nmos[ijs] @n.xptat.xmc8.nsg13_lv_nmos[ids] @n.xptat.xmc8.nsg13_lv_nmos[ijd] @n.xptat.xmc8.nsg13_lv_nmos[ijs] @n.xptat.xm9.nsg13_lv_nmos[ids] @n.xptat.xm9.nsg13_lv_nmos[ijd] @n.xptat.xm9.nsg13_lv_nmos[ijs]
save @n.xptat.xpam.nsg13_lv_pmos[ids] @n.xptat.xpam.nsg13_lv_pmos[ijd] @n.xptat.xpam.nsg13_lv_pmos[ijs] @n.xptat.xpac.nsg13_lv_pmos[ids] @n.xptat.xpac.nsg13_lv_pmos[ijd] @n.xptat.xpac.nsg13_lv_pmos[ijs] @n.xptat.xpbm.nsg13_lv_pmos[ids] @n.xptat.xpbm.nsg13_lv_pmos[ijd] @n.xptat.xpbm.nsg13_lv_pmos[ijs] @n.xptat.xpbc.nsg13_lv_pmos[ids] @n.xptat.xpbc.nsg13_lv_pmos[ijd] @n.xptat.xpbc.nsg13_lv_pmos[ijs] @n.xptat.xpcm.nsg13_lv_pmos[ids] @n.xptat.xpcm.nsg13_lv_pmos[ijd] @n.xptat.xpcm.nsg13_lv_pmos[ijs] @n.xptat.xpcc.nsg13_lv_pmos[ids] @n.xptat.xpcc.nsg13_lv_pmos[ijd] @n.xptat.xpcc.nsg13_lv_pmos[ijs] @n.xptat.xpdm.nsg13_lv_pmos[ids] @n.xptat.xpdm.nsg13_lv_pmos[ijd] @n.xptat.xpdm.nsg13_lv_pmos[ijs] @n.xptat.xpdc.nsg13_lv_pmos[ids] @n.xptat.xpdc.nsg13_lv_pmos[ijd] @n.xptat.xpdc.nsg13_lv_pmos[ijs]
dc temp 125 -40 -5

* V_PTAT against a line through 25 and 105 C, in mV
let vp = v(vptat)
let vptat_dev_m40_mv = 1000*(vp[33] - (vp[20] + (vp[4] - vp[20])*(-65/80)))
let vptat_dev_125_mv = 1000*(vp[0] - (vp[20] + (vp[4] - vp[20])*(100/80)))
echo "vptat_dev_m40_mv = $&vptat_dev_m40_mv"
echo "vptat_dev_125_mv = $&vptat_dev_125_mv"

* reverse bias of the mirror drains to the well at 125 C
let rev_pg  = v(xptat.vsw)[0] - v(xptat.pg)[0]
let rev_dc1 = v(xptat.vsw)[0] - v(xptat.dc1)[0]
let rev_dc7 = v(xptat.vsw)[0] - v(xptat.dc7)[0]
let rev_dc8 = v(xptat.vsw)[0] - v(xptat.dc8)[0]
echo "rev125_pg = $&rev_pg"
echo "rev125_dc1 = $&rev_dc1"
echo "rev125_dc7 = $&rev_dc7"
echo "rev125_dc8 = $&rev_dc8"

* ----------------------------------------------------------------------------
* Junction leakage of each device
* ----------------------------------------------------------------------------
* Drain (ijd) and source (ijs) junction current in percent of the channel
* current. An NMOS junction takes current from its node to the substrate,
* and a PMOS junction adds current to its node from the mirror well.
let ch_xm1 = @n.xptat.xm1.nsg13_lv_nmos[ids]
let jd_xm1 = -@n.xptat.xm1.nsg13_lv_nmos[ijd]
let js_xm1 = -@n.xptat.xm1.nsg13_lv_nmos[ijs]
let ch_xm2 = @n.xptat.xm2.nsg13_lv_nmos[ids]
let jd_xm2 = -@n.xptat.xm2.nsg13_lv_nmos[ijd]
let js_xm2 = -@n.xptat.xm2.nsg13_lv_nmos[ijs]
let ch_xmc1 = @n.xptat.xmc1.nsg13_lv_nmos[ids]
let jd_xmc1 = -@n.xptat.xmc1.nsg13_lv_nmos[ijd]
let js_xmc1 = -@n.xptat.xmc1.nsg13_lv_nmos[ijs]
let ch_xmc2 = @n.xptat.xmc2.nsg13_lv_nmos[ids]
let jd_xmc2 = -@n.xptat.xmc2.nsg13_lv_nmos[ijd]
let js_xmc2 = -@n.xptat.xmc2.nsg13_lv_nmos[ijs]
let ch_xmc3 = @n.xptat.xmc3.nsg13_lv_nmos[ids]
let jd_xmc3 = -@n.xptat.xmc3.nsg13_lv_nmos[ijd]
let js_xmc3 = -@n.xptat.xmc3.nsg13_lv_nmos[ijs]
let ch_xm7 = @n.xptat.xm7.nsg13_lv_nmos[ids]
let jd_xm7 = -@n.xptat.xm7.nsg13_lv_nmos[ijd]
let js_xm7 = -@n.xptat.xm7.nsg13_lv_nmos[ijs]
let ch_xm8 = @n.xptat.xm8.nsg13_lv_nmos[ids]
let jd_xm8 = -@n.xptat.xm8.nsg13_lv_nmos[ijd]
let js_xm8 = -@n.xptat.xm8.nsg13_lv_nmos[ijs]
let ch_xmc7 = @n.xptat.xmc7.nsg13_lv_nmos[ids]
let jd_xmc7 = -@n.xptat.xmc7.nsg13_lv_nmos[ijd]
let js_xmc7 = -@n.xptat.xmc7.nsg13_lv_nmos[ijs]
let ch_xmc8 = @n.xptat.xmc8.nsg13_lv_nmos[ids]
let jd_xmc8 = -@n.xptat.xmc8.nsg13_lv_nmos[ijd]
let js_xmc8 = -@n.xptat.xmc8.nsg13_lv_nmos[ijs]
let ch_xm9 = @n.xptat.xm9.nsg13_lv_nmos[ids]
let jd_xm9 = -@n.xptat.xm9.nsg13_lv_nmos[ijd]
let js_xm9 = -@n.xptat.xm9.nsg13_lv_nmos[ijs]

let jd_xm1_105_pct = 100*jd_xm1[4]/ch_xm1[4]
echo "jd_xm1_105_pct = $&jd_xm1_105_pct"
let js_xm1_105_pct = 100*js_xm1[4]/ch_xm1[4]
echo "js_xm1_105_pct = $&js_xm1_105_pct"
let jd_xm2_105_pct = 100*jd_xm2[4]/ch_xm2[4]
echo "jd_xm2_105_pct = $&jd_xm2_105_pct"
let js_xm2_105_pct = 100*js_xm2[4]/ch_xm2[4]
echo "js_xm2_105_pct = $&js_xm2_105_pct"
let jd_xmc1_105_pct = 100*jd_xmc1[4]/ch_xmc1[4]
echo "jd_xmc1_105_pct = $&jd_xmc1_105_pct"
let js_xmc1_105_pct = 100*js_xmc1[4]/ch_xmc1[4]
echo "js_xmc1_105_pct = $&js_xmc1_105_pct"
let jd_xmc2_105_pct = 100*jd_xmc2[4]/ch_xmc2[4]
echo "jd_xmc2_105_pct = $&jd_xmc2_105_pct"
let js_xmc2_105_pct = 100*js_xmc2[4]/ch_xmc2[4]
echo "js_xmc2_105_pct = $&js_xmc2_105_pct"
let jd_xmc3_105_pct = 100*jd_xmc3[4]/ch_xmc3[4]
echo "jd_xmc3_105_pct = $&jd_xmc3_105_pct"
let js_xmc3_105_pct = 100*js_xmc3[4]/ch_xmc3[4]
echo "js_xmc3_105_pct = $&js_xmc3_105_pct"
let jd_xm7_105_pct = 100*jd_xm7[4]/ch_xm7[4]
echo "jd_xm7_105_pct = $&jd_xm7_105_pct"
let js_xm7_105_pct = 100*js_xm7[4]/ch_xm7[4]
echo "js_xm7_105_pct = $&js_xm7_105_pct"
let jd_xm8_105_pct = 100*jd_xm8[4]/ch_xm8[4]
echo "jd_xm8_105_pct = $&jd_xm8_105_pct"
let js_xm8_105_pct = 100*js_xm8[4]/ch_xm8[4]
echo "js_xm8_105_pct = $&js_xm8_105_pct"
let jd_xmc7_105_pct = 100*jd_xmc7[4]/ch_xmc7[4]
echo "jd_xmc7_105_pct = $&jd_xmc7_105_pct"
let js_xmc7_105_pct = 100*js_xmc7[4]/ch_xmc7[4]
echo "js_xmc7_105_pct = $&js_xmc7_105_pct"
let jd_xmc8_105_pct = 100*jd_xmc8[4]/ch_xmc8[4]
echo "jd_xmc8_105_pct = $&jd_xmc8_105_pct"
let js_xmc8_105_pct = 100*js_xmc8[4]/ch_xmc8[4]
echo "js_xmc8_105_pct = $&js_xmc8_105_pct"
let jd_xm9_105_pct = 100*jd_xm9[4]/ch_xm9[4]
echo "jd_xm9_105_pct = $&jd_xm9_105_pct"
let js_xm9_105_pct = 100*js_xm9[4]/ch_xm9[4]
echo "js_xm9_105_pct = $&js_xm9_105_pct"
let jd_xm1_125_pct = 100*jd_xm1[0]/ch_xm1[0]
echo "jd_xm1_125_pct = $&jd_xm1_125_pct"
let js_xm1_125_pct = 100*js_xm1[0]/ch_xm1[0]
echo "js_xm1_125_pct = $&js_xm1_125_pct"
let jd_xm2_125_pct = 100*jd_xm2[0]/ch_xm2[0]
echo "jd_xm2_125_pct = $&jd_xm2_125_pct"
let js_xm2_125_pct = 100*js_xm2[0]/ch_xm2[0]
echo "js_xm2_125_pct = $&js_xm2_125_pct"
let jd_xmc1_125_pct = 100*jd_xmc1[0]/ch_xmc1[0]
echo "jd_xmc1_125_pct = $&jd_xmc1_125_pct"
let js_xmc1_125_pct = 100*js_xmc1[0]/ch_xmc1[0]
echo "js_xmc1_125_pct = $&js_xmc1_125_pct"
let jd_xmc2_125_pct = 100*jd_xmc2[0]/ch_xmc2[0]
echo "jd_xmc2_125_pct = $&jd_xmc2_125_pct"
let js_xmc2_125_pct = 100*js_xmc2[0]/ch_xmc2[0]
echo "js_xmc2_125_pct = $&js_xmc2_125_pct"
let jd_xmc3_125_pct = 100*jd_xmc3[0]/ch_xmc3[0]
echo "jd_xmc3_125_pct = $&jd_xmc3_125_pct"
let js_xmc3_125_pct = 100*js_xmc3[0]/ch_xmc3[0]
echo "js_xmc3_125_pct = $&js_xmc3_125_pct"
let jd_xm7_125_pct = 100*jd_xm7[0]/ch_xm7[0]
echo "jd_xm7_125_pct = $&jd_xm7_125_pct"
let js_xm7_125_pct = 100*js_xm7[0]/ch_xm7[0]
echo "js_xm7_125_pct = $&js_xm7_125_pct"
let jd_xm8_125_pct = 100*jd_xm8[0]/ch_xm8[0]
echo "jd_xm8_125_pct = $&jd_xm8_125_pct"
let js_xm8_125_pct = 100*js_xm8[0]/ch_xm8[0]
echo "js_xm8_125_pct = $&js_xm8_125_pct"
let jd_xmc7_125_pct = 100*jd_xmc7[0]/ch_xmc7[0]
echo "jd_xmc7_125_pct = $&jd_xmc7_125_pct"
let js_xmc7_125_pct = 100*js_xmc7[0]/ch_xmc7[0]
echo "js_xmc7_125_pct = $&js_xmc7_125_pct"
let jd_xmc8_125_pct = 100*jd_xmc8[0]/ch_xmc8[0]
echo "jd_xmc8_125_pct = $&jd_xmc8_125_pct"
let js_xmc8_125_pct = 100*js_xmc8[0]/ch_xmc8[0]
echo "js_xmc8_125_pct = $&js_xmc8_125_pct"
let jd_xm9_125_pct = 100*jd_xm9[0]/ch_xm9[0]
echo "jd_xm9_125_pct = $&jd_xm9_125_pct"
let js_xm9_125_pct = 100*js_xm9[0]/ch_xm9[0]
echo "js_xm9_125_pct = $&js_xm9_125_pct"

let ch_xpam = @n.xptat.xpam.nsg13_lv_pmos[ids]
let jd_xpam = -@n.xptat.xpam.nsg13_lv_pmos[ijd]
let js_xpam = -@n.xptat.xpam.nsg13_lv_pmos[ijs]
let ch_xpac = @n.xptat.xpac.nsg13_lv_pmos[ids]
let jd_xpac = -@n.xptat.xpac.nsg13_lv_pmos[ijd]
let js_xpac = -@n.xptat.xpac.nsg13_lv_pmos[ijs]
let ch_xpbm = @n.xptat.xpbm.nsg13_lv_pmos[ids]
let jd_xpbm = -@n.xptat.xpbm.nsg13_lv_pmos[ijd]
let js_xpbm = -@n.xptat.xpbm.nsg13_lv_pmos[ijs]
let ch_xpbc = @n.xptat.xpbc.nsg13_lv_pmos[ids]
let jd_xpbc = -@n.xptat.xpbc.nsg13_lv_pmos[ijd]
let js_xpbc = -@n.xptat.xpbc.nsg13_lv_pmos[ijs]
let ch_xpcm = @n.xptat.xpcm.nsg13_lv_pmos[ids]
let jd_xpcm = -@n.xptat.xpcm.nsg13_lv_pmos[ijd]
let js_xpcm = -@n.xptat.xpcm.nsg13_lv_pmos[ijs]
let ch_xpcc = @n.xptat.xpcc.nsg13_lv_pmos[ids]
let jd_xpcc = -@n.xptat.xpcc.nsg13_lv_pmos[ijd]
let js_xpcc = -@n.xptat.xpcc.nsg13_lv_pmos[ijs]
let ch_xpdm = @n.xptat.xpdm.nsg13_lv_pmos[ids]
let jd_xpdm = -@n.xptat.xpdm.nsg13_lv_pmos[ijd]
let js_xpdm = -@n.xptat.xpdm.nsg13_lv_pmos[ijs]
let ch_xpdc = @n.xptat.xpdc.nsg13_lv_pmos[ids]
let jd_xpdc = -@n.xptat.xpdc.nsg13_lv_pmos[ijd]
let js_xpdc = -@n.xptat.xpdc.nsg13_lv_pmos[ijs]

let jd_xpam_105_pct = 100*jd_xpam[4]/ch_xpam[4]
echo "jd_xpam_105_pct = $&jd_xpam_105_pct"
let js_xpam_105_pct = 100*js_xpam[4]/ch_xpam[4]
echo "js_xpam_105_pct = $&js_xpam_105_pct"
let jd_xpac_105_pct = 100*jd_xpac[4]/ch_xpac[4]
echo "jd_xpac_105_pct = $&jd_xpac_105_pct"
let js_xpac_105_pct = 100*js_xpac[4]/ch_xpac[4]
echo "js_xpac_105_pct = $&js_xpac_105_pct"
let jd_xpbm_105_pct = 100*jd_xpbm[4]/ch_xpbm[4]
echo "jd_xpbm_105_pct = $&jd_xpbm_105_pct"
let js_xpbm_105_pct = 100*js_xpbm[4]/ch_xpbm[4]
echo "js_xpbm_105_pct = $&js_xpbm_105_pct"
let jd_xpbc_105_pct = 100*jd_xpbc[4]/ch_xpbc[4]
echo "jd_xpbc_105_pct = $&jd_xpbc_105_pct"
let js_xpbc_105_pct = 100*js_xpbc[4]/ch_xpbc[4]
echo "js_xpbc_105_pct = $&js_xpbc_105_pct"
let jd_xpcm_105_pct = 100*jd_xpcm[4]/ch_xpcm[4]
echo "jd_xpcm_105_pct = $&jd_xpcm_105_pct"
let js_xpcm_105_pct = 100*js_xpcm[4]/ch_xpcm[4]
echo "js_xpcm_105_pct = $&js_xpcm_105_pct"
let jd_xpcc_105_pct = 100*jd_xpcc[4]/ch_xpcc[4]
echo "jd_xpcc_105_pct = $&jd_xpcc_105_pct"
let js_xpcc_105_pct = 100*js_xpcc[4]/ch_xpcc[4]
echo "js_xpcc_105_pct = $&js_xpcc_105_pct"
let jd_xpdm_105_pct = 100*jd_xpdm[4]/ch_xpdm[4]
echo "jd_xpdm_105_pct = $&jd_xpdm_105_pct"
let js_xpdm_105_pct = 100*js_xpdm[4]/ch_xpdm[4]
echo "js_xpdm_105_pct = $&js_xpdm_105_pct"
let jd_xpdc_105_pct = 100*jd_xpdc[4]/ch_xpdc[4]
echo "jd_xpdc_105_pct = $&jd_xpdc_105_pct"
let js_xpdc_105_pct = 100*js_xpdc[4]/ch_xpdc[4]
echo "js_xpdc_105_pct = $&js_xpdc_105_pct"
let jd_xpam_125_pct = 100*jd_xpam[0]/ch_xpam[0]
echo "jd_xpam_125_pct = $&jd_xpam_125_pct"
let js_xpam_125_pct = 100*js_xpam[0]/ch_xpam[0]
echo "js_xpam_125_pct = $&js_xpam_125_pct"
let jd_xpac_125_pct = 100*jd_xpac[0]/ch_xpac[0]
echo "jd_xpac_125_pct = $&jd_xpac_125_pct"
let js_xpac_125_pct = 100*js_xpac[0]/ch_xpac[0]
echo "js_xpac_125_pct = $&js_xpac_125_pct"
let jd_xpbm_125_pct = 100*jd_xpbm[0]/ch_xpbm[0]
echo "jd_xpbm_125_pct = $&jd_xpbm_125_pct"
let js_xpbm_125_pct = 100*js_xpbm[0]/ch_xpbm[0]
echo "js_xpbm_125_pct = $&js_xpbm_125_pct"
let jd_xpbc_125_pct = 100*jd_xpbc[0]/ch_xpbc[0]
echo "jd_xpbc_125_pct = $&jd_xpbc_125_pct"
let js_xpbc_125_pct = 100*js_xpbc[0]/ch_xpbc[0]
echo "js_xpbc_125_pct = $&js_xpbc_125_pct"
let jd_xpcm_125_pct = 100*jd_xpcm[0]/ch_xpcm[0]
echo "jd_xpcm_125_pct = $&jd_xpcm_125_pct"
let js_xpcm_125_pct = 100*js_xpcm[0]/ch_xpcm[0]
echo "js_xpcm_125_pct = $&js_xpcm_125_pct"
let jd_xpcc_125_pct = 100*jd_xpcc[0]/ch_xpcc[0]
echo "jd_xpcc_125_pct = $&jd_xpcc_125_pct"
let js_xpcc_125_pct = 100*js_xpcc[0]/ch_xpcc[0]
echo "js_xpcc_125_pct = $&js_xpcc_125_pct"
let jd_xpdm_125_pct = 100*jd_xpdm[0]/ch_xpdm[0]
echo "jd_xpdm_125_pct = $&jd_xpdm_125_pct"
let js_xpdm_125_pct = 100*js_xpdm[0]/ch_xpdm[0]
echo "js_xpdm_125_pct = $&js_xpdm_125_pct"
let jd_xpdc_125_pct = 100*jd_xpdc[0]/ch_xpdc[0]
echo "jd_xpdc_125_pct = $&jd_xpdc_125_pct"
let js_xpdc_125_pct = 100*js_xpdc[0]/ch_xpdc[0]
echo "js_xpdc_125_pct = $&js_xpdc_125_pct"

* ----------------------------------------------------------------------------
* Junction share of the departure
* ----------------------------------------------------------------------------
* Each cell moves by VT times the fraction of current that the junctions add
* to its reference branch less the fraction they add to its wide branch.
* Mirror junctions add current, NMOS drain-side junctions remove it. Source
* junctions of xm2 and xm8 only load n1 and vptat and leave the ratios.
let idx = vector(34)
let vt = 8.617333e-5*(398.15 - 5*idx)
let unit_1 = ch_xm1 + @n.xptat.xms1.nsg13_lv_nmos[ids]
let unit_7 = ch_xm7 + @n.xptat.xms2.nsg13_lv_nmos[ids]
let added_1 = (jd_xpbm + js_xpbc + jd_xpbc - jd_xmc1 - js_xmc1 - jd_xm1)/unit_1
let added_2 = (jd_xpam + js_xpac + jd_xpac - jd_xmc3 - js_xmc3 - jd_xmc2 - js_xmc2 - jd_xm2)/ch_xm2
let added_7 = (jd_xpcm + js_xpcc + jd_xpcc - jd_xmc7 - js_xmc7 - jd_xm7)/unit_7
let added_8 = (jd_xpdm + js_xpdc + jd_xpdc - jd_xmc8 - js_xmc8 - jd_xm8)/ch_xm8
let shift = vt*(added_1 - added_2 + added_7 - added_8)
let mirror_shift = vt*((jd_xpbc/unit_1 - jd_xpac/ch_xm2) + (jd_xpcc/unit_7 - jd_xpdc/ch_xm8))
let junction_125_mv = 1000*shift[0]
let junction_dev_125_mv = 1000*(shift[0] - (shift[20] + (shift[4] - shift[20])*(100/80)))
let cascode_drain_dev_125_mv = 1000*(mirror_shift[0] - (mirror_shift[20] + (mirror_shift[4] - mirror_shift[20])*(100/80)))
echo "junction_125_mv = $&junction_125_mv"
echo "junction_dev_125_mv = $&junction_dev_125_mv"
echo "cascode_drain_dev_125_mv = $&cascode_drain_dev_125_mv"

* ----------------------------------------------------------------------------
* Parts of the departure
* ----------------------------------------------------------------------------
* The unit part is VT times the log of the mirror's branch ratios, the
* level-shift part the log of the share that xms1 and xms2 leave to xm1 and
* xm7, and the pair part what the stacked pairs add beyond VT*ln(K).
let part_unit  = vt*ln((unit_1/ch_xm2)*(unit_7/ch_xm8))
let part_shift = vt*ln((ch_xm1/unit_1)*(ch_xm7/unit_7))
let part_pair  = vp - part_unit - part_shift
let unit_dev_m40_mv  = 1000*(part_unit[33] - (part_unit[20] + (part_unit[4] - part_unit[20])*(-65/80)))
let unit_dev_125_mv  = 1000*(part_unit[0] - (part_unit[20] + (part_unit[4] - part_unit[20])*(100/80)))
let shift_dev_m40_mv = 1000*(part_shift[33] - (part_shift[20] + (part_shift[4] - part_shift[20])*(-65/80)))
let shift_dev_125_mv = 1000*(part_shift[0] - (part_shift[20] + (part_shift[4] - part_shift[20])*(100/80)))
let pair_dev_m40_mv  = 1000*(part_pair[33] - (part_pair[20] + (part_pair[4] - part_pair[20])*(-65/80)))
let pair_dev_125_mv  = 1000*(part_pair[0] - (part_pair[20] + (part_pair[4] - part_pair[20])*(100/80)))
echo "unit_dev_m40_mv = $&unit_dev_m40_mv"
echo "unit_dev_125_mv = $&unit_dev_125_mv"
echo "shift_dev_m40_mv = $&shift_dev_m40_mv"
echo "shift_dev_125_mv = $&shift_dev_125_mv"
echo "pair_dev_m40_mv = $&pair_dev_m40_mv"
echo "pair_dev_125_mv = $&pair_dev_125_mv"
.endc
.end
