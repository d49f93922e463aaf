* ============================================================================
* bias.sp   reference diode and switched cascoded current sinks
* ============================================================================
.subckt bias vdda vss en enb iref ib_opamp ib_vi ib_comp ib_vth ib_rcp1 ib_rcp2

* ---------------------------------------------------------------------------
* Reference diode
* ---------------------------------------------------------------------------
* Unit W/L 1/10 at 50 nA. Kept biased in sleep, carrying only the iref pin.
* Always-on switches match the output switches in every source.
xmr   iref  iref  rr    vss  sg13_lv_nmos w=0.8u  l=4u   ng=2
xwr   rr    vdda  vss   vss  sg13_lv_nmos w=1u    l=0.13u

* ---------------------------------------------------------------------------
* Cascode gate bias
* ---------------------------------------------------------------------------
* xmr2 and xmx replicate a unit and a cascode at equal densities, so the
* copies see Vds = v(iref) like the diode. xck gives the copy the same Vds.
xsw   vsw   enb   vdda  vdda sg13_hv_pmos w=1u    l=0.45u
xmk   sk    iref  rk    vss  sg13_lv_nmos w=0.4u  l=4u
xwk   rk    vdda  vss   vss  sg13_lv_nmos w=1u    l=0.13u
xck   pk    vcn   sk    vss  sg13_lv_nmos w=1u    l=2u
xpa   pk    pk    vsw   vsw  sg13_lv_pmos w=1u    l=4u
xpb   vcn   pk    vsw   vsw  sg13_lv_pmos w=1u    l=4u
xmx   vcn   vcn   vb    vss  sg13_lv_nmos w=1u    l=2u
xmr2  vb    vb    rb    vss  sg13_lv_nmos w=0.4u  l=4u
xwb   rb    vdda  vss   vss  sg13_lv_nmos w=1u    l=0.13u
* Kick from en, sized near 0.4 V of step, so vcn does not slew from 50 nA.
xkick vcn   en    cap_cmim w=5u l=5u
xcl   vcn   enb   vss   vss  sg13_hv_nmos w=0.3u  l=0.45u

* ---------------------------------------------------------------------------
* Outputs, 100 nA and 50 nA
* ---------------------------------------------------------------------------
* Series switches sit in the unit sources, where the gate sees the full rail.
xo1   s1    iref  r1    vss  sg13_lv_nmos w=0.8u  l=4u   ng=2
xc1   ib_opamp vcn   s1    vss  sg13_lv_nmos w=2u    l=2u
xw1   r1    en    vss   vss  sg13_lv_nmos w=1u    l=0.13u

xo2   s2    iref  r2    vss  sg13_lv_nmos w=0.8u  l=4u   ng=2
xc2   ib_vi vcn   s2    vss  sg13_lv_nmos w=2u    l=2u
xw2   r2    en    vss   vss  sg13_lv_nmos w=1u    l=0.13u

xo3   s3    iref  r3    vss  sg13_lv_nmos w=0.8u  l=4u   ng=2
xc3   ib_comp vcn   s3    vss  sg13_lv_nmos w=2u    l=2u
xw3   r3    en    vss   vss  sg13_lv_nmos w=1u    l=0.13u

xo4   s4    iref  r4    vss  sg13_lv_nmos w=0.8u  l=4u   ng=2
xc4   ib_vth vcn   s4    vss  sg13_lv_nmos w=2u    l=2u
xw4   r4    en    vss   vss  sg13_lv_nmos w=1u    l=0.13u

xo5   s5    iref  r5    vss  sg13_lv_nmos w=0.4u  l=4u
xc5   ib_rcp1 vcn   s5    vss  sg13_lv_nmos w=1u    l=2u
xw5   r5    en    vss   vss  sg13_lv_nmos w=1u    l=0.13u

xo6   s6    iref  r6    vss  sg13_lv_nmos w=0.4u  l=4u
xc6   ib_rcp2 vcn   s6    vss  sg13_lv_nmos w=1u    l=2u
xw6   r6    en    vss   vss  sg13_lv_nmos w=1u    l=0.13u

* ---------------------------------------------------------------------------
* Estimated wire loads
* ---------------------------------------------------------------------------
cw_vdda     vdda     vss 3f
cw_en       en       vss 4f
cw_enb      enb      vss 3f
cw_iref     iref     vss 6f
cw_vsw      vsw      vss 3f
cw_pk       pk       vss 3f
cw_sk       sk       vss 2f
cw_vcn      vcn      vss 6f
cw_vb       vb       vss 2f
cw_rr       rr       vss 2f
cw_rk       rk       vss 2f
cw_rb       rb       vss 2f
cw_s1       s1       vss 2f
cw_s2       s2       vss 2f
cw_s3       s3       vss 2f
cw_s4       s4       vss 2f
cw_s5       s5       vss 2f
cw_s6       s6       vss 2f
cw_r1       r1       vss 2f
cw_r2       r2       vss 2f
cw_r3       r3       vss 2f
cw_r4       r4       vss 2f
cw_r5       r5       vss 2f
cw_r6       r6       vss 2f
cw_ib_opamp ib_opamp vss 3f
cw_ib_vi    ib_vi    vss 3f
cw_ib_comp  ib_comp  vss 3f
cw_ib_vth   ib_vth   vss 3f
cw_ib_rcp1  ib_rcp1  vss 3f
cw_ib_rcp2  ib_rcp2  vss 3f
.ends bias
