* ============================================================================
* bias.sp   reference and regulated cascoded current sinks
* ============================================================================
.subckt bias vdda vss en enb iref ib_opamp ib_vi ib_comp ib_vth ib_rcp1 ib_rcp2

* ---------------------------------------------------------------------------
* Reference branch
* ---------------------------------------------------------------------------
* The iref pin drives the unit gates from the top of a regulated cascode, so
* the reference unit sits at the same drain voltage as every output unit.
* Thick-oxide units keep v(iref) at 0.45 to 0.70 V, high enough for a
* cascode above a 0.12 to 0.36 V drain.
xmr   sr    iref  vss   vss  sg13_hv_nmos w=1u    l=2u   ng=2
xwr   mr    vdda  sr    vss  sg13_lv_nmos w=1u    l=0.13u
xcr   iref  gr    mr    vss  sg13_lv_nmos w=0.5u  l=2u
xar   gr    sr    ar    vss  sg13_lv_nmos w=0.15u l=8u
xwar  ar    en    vss   vss  sg13_hv_nmos w=1u    l=0.45u
xlr   gr    pk    vsw   vsw  sg13_lv_pmos w=0.3u  l=3u
* In sleep the cascode becomes a diode, so the pin stays biased and the
* reference drain stays near its active level.
xur   gr    en    iref  vdda sg13_lv_pmos w=0.3u  l=0.5u

* ---------------------------------------------------------------------------
* Amplifier loads, 25 nA each
* ---------------------------------------------------------------------------
xsw   vsw   enb   vdda  vdda sg13_hv_pmos w=1u    l=0.45u
xfk   pk    iref  rk    vss  sg13_hv_nmos w=1u    l=2u   ng=2
xwk   rk    en    vss   vss  sg13_hv_nmos w=2u    l=0.45u
xpk   pk    pk    vsw   vsw  sg13_lv_pmos w=1.2u  l=3u   ng=4
* pk is held at vdda in sleep, otherwise the loads conduct backwards from gr
xpu   pk    en    vdda  vdda sg13_hv_pmos w=0.3u  l=0.45u

* ---------------------------------------------------------------------------
* Outputs, 100 nA
* ---------------------------------------------------------------------------
* Each cascode gate gk is driven by the amplifier xak, which holds the unit
* drain sk at its own threshold. Every amplifier has its own source switch,
* because a shared source node leaks the pin current into the clamped gates.
xo1   s1    iref  vss   vss  sg13_hv_nmos w=1u    l=2u   ng=2
xw1   m1    en    s1    vss  sg13_lv_nmos w=1u    l=0.13u
xc1   ib_opamp g1  m1  vss  sg13_lv_nmos w=0.5u  l=2u
xa1   g1    s1    a1    vss  sg13_lv_nmos w=0.15u l=8u
xwa1  a1    en    vss   vss  sg13_hv_nmos w=1u    l=0.45u
xl1   g1    pk    vsw   vsw  sg13_lv_pmos w=0.3u  l=3u
xk1   g1    enb   vss   vss  sg13_hv_nmos w=0.3u  l=0.45u

xo2   s2    iref  vss   vss  sg13_hv_nmos w=1u    l=2u   ng=2
xw2   m2    en    s2    vss  sg13_lv_nmos w=1u    l=0.13u
xc2   ib_vi    g2  m2  vss  sg13_lv_nmos w=0.5u  l=2u
xa2   g2    s2    a2    vss  sg13_lv_nmos w=0.15u l=8u
xwa2  a2    en    vss   vss  sg13_hv_nmos w=1u    l=0.45u
xl2   g2    pk    vsw   vsw  sg13_lv_pmos w=0.3u  l=3u
xk2   g2    enb   vss   vss  sg13_hv_nmos w=0.3u  l=0.45u

xo3   s3    iref  vss   vss  sg13_hv_nmos w=1u    l=2u   ng=2
xw3   m3    en    s3    vss  sg13_lv_nmos w=1u    l=0.13u
xc3   ib_comp  g3  m3  vss  sg13_lv_nmos w=0.5u  l=2u
xa3   g3    s3    a3    vss  sg13_lv_nmos w=0.15u l=8u
xwa3  a3    en    vss   vss  sg13_hv_nmos w=1u    l=0.45u
xl3   g3    pk    vsw   vsw  sg13_lv_pmos w=0.3u  l=3u
xk3   g3    enb   vss   vss  sg13_hv_nmos w=0.3u  l=0.45u

xo4   s4    iref  vss   vss  sg13_hv_nmos w=1u    l=2u   ng=2
xw4   m4    en    s4    vss  sg13_lv_nmos w=1u    l=0.13u
xc4   ib_vth   g4  m4  vss  sg13_lv_nmos w=0.5u  l=2u
xa4   g4    s4    a4    vss  sg13_lv_nmos w=0.15u l=8u
xwa4  a4    en    vss   vss  sg13_hv_nmos w=1u    l=0.45u
xl4   g4    pk    vsw   vsw  sg13_lv_pmos w=0.3u  l=3u
xk4   g4    enb   vss   vss  sg13_hv_nmos w=0.3u  l=0.45u

* ---------------------------------------------------------------------------
* Outputs, 50 nA
* ---------------------------------------------------------------------------
* The half-current cascode moves the second loop pole down, so xq5 and xq6
* add 6 fF on the gate to keep the loop damped.
xo5   s5    iref  vss   vss  sg13_hv_nmos w=0.5u  l=2u
xw5   m5    en    s5    vss  sg13_lv_nmos w=0.5u  l=0.13u
xc5   ib_rcp1  g5  m5  vss  sg13_lv_nmos w=0.25u l=2u
xa5   g5    s5    a5    vss  sg13_lv_nmos w=0.15u l=8u
xwa5  a5    en    vss   vss  sg13_hv_nmos w=1u    l=0.45u
xl5   g5    pk    vsw   vsw  sg13_lv_pmos w=0.3u  l=3u
xk5   g5    enb   vss   vss  sg13_hv_nmos w=0.3u  l=0.45u
xq5   g5    vss   cap_cmim w=2u l=2u

xo6   s6    iref  vss   vss  sg13_hv_nmos w=0.5u  l=2u
xw6   m6    en    s6    vss  sg13_lv_nmos w=0.5u  l=0.13u
xc6   ib_rcp2  g6  m6  vss  sg13_lv_nmos w=0.25u l=2u
xa6   g6    s6    a6    vss  sg13_lv_nmos w=0.15u l=8u
xwa6  a6    en    vss   vss  sg13_hv_nmos w=1u    l=0.45u
xl6   g6    pk    vsw   vsw  sg13_lv_pmos w=0.3u  l=3u
xk6   g6    enb   vss   vss  sg13_hv_nmos w=0.3u  l=0.45u
xq6   g6    vss   cap_cmim w=2u l=2u

* ---------------------------------------------------------------------------
* Estimated wire loads
* ---------------------------------------------------------------------------
cw_vdda      vdda      vss 4f
cw_en        en        vss 9f
cw_enb       enb       vss 5f
cw_iref      iref      vss 6f
cw_vsw       vsw       vss 10f
cw_pk        pk        vss 7f
cw_rk        rk        vss 2f
cw_sr        sr        vss 3f
cw_mr        mr        vss 2f
cw_gr        gr        vss 3f
cw_ar        ar        vss 2f
cw_s1        s1        vss 3f
cw_m1        m1        vss 2f
cw_g1        g1        vss 3f
cw_a1        a1        vss 2f
cw_s2        s2        vss 3f
cw_m2        m2        vss 2f
cw_g2        g2        vss 3f
cw_a2        a2        vss 2f
cw_s3        s3        vss 3f
cw_m3        m3        vss 2f
cw_g3        g3        vss 3f
cw_a3        a3        vss 2f
cw_s4        s4        vss 3f
cw_m4        m4        vss 2f
cw_g4        g4        vss 3f
cw_a4        a4        vss 2f
cw_s5        s5        vss 3f
cw_m5        m5        vss 2f
cw_g5        g5        vss 4f
cw_a5        a5        vss 2f
cw_s6        s6        vss 3f
cw_m6        m6        vss 2f
cw_g6        g6        vss 4f
cw_a6        a6        vss 2f
cw_ib_opamp  ib_opamp  vss 2f
cw_ib_vi     ib_vi     vss 2f
cw_ib_comp   ib_comp   vss 2f
cw_ib_vth    ib_vth    vss 2f
cw_ib_rcp1   ib_rcp1   vss 2f
cw_ib_rcp2   ib_rcp2   vss 2f
.ends bias
