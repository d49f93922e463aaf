* ============================================================================
* bias.sp   degenerated reference and regulated cascoded current sinks
* ============================================================================
.subckt bias vdda vss en enb iref ib_opamp ib_vi ib_comp ib_vth ib_rcp1 ib_rcp2

* ---------------------------------------------------------------------------
* Reference, two strings of two units
* ---------------------------------------------------------------------------
* Unit: sg13_lv_nmos W/L 6/12 over 1.5 Mohm of rppd, about 0.15 V of
* degeneration at 100 nA. Every output uses one unit and the reference four,
* so every device has the same shape and current density. The always-on switches xwr1 and xwr2 match the output
* enable switches, so their gate voltage cancels against vdda.
xmra1  dr    g     mr1   vss  sg13_lv_nmos w=6u  l=12u
xmrb1  mr1   g     sr1   vss  sg13_lv_nmos w=6u  l=12u
xrr1a  sr1   rr1   vss        rppd w=0.5u l=2885u b=0
xrr1b  rr1   wr1   vss        rppd w=0.5u l=2885u b=0
xwr1   wr1   vdda  vss   vss  sg13_hv_nmos w=10u l=0.45u
xmra2  dr    g     mr2   vss  sg13_lv_nmos w=6u  l=12u
xmrb2  mr2   g     sr2   vss  sg13_lv_nmos w=6u  l=12u
xrr2a  sr2   rr2   vss        rppd w=0.5u l=2885u b=0
xrr2b  rr2   wr2   vss        rppd w=0.5u l=2885u b=0
xwr2   wr2   vdda  vss   vss  sg13_hv_nmos w=10u l=0.45u

* reference diode, the twin of xmf
xcr    cx    iref  dr    vss  sg13_lv_nmos w=2u   l=20u
xcsn   iref  en    cx    vss  sg13_lv_nmos w=0.3u l=0.13u
xcsp   iref  enb   cx    vdda sg13_lv_pmos w=0.3u l=0.13u

* ---------------------------------------------------------------------------
* Gate line follower
* ---------------------------------------------------------------------------
* The gate line g carries about 3 pF of unit gates, so xmf drives it from its
* own current and the pin only sets the level. In sleep xmf becomes the
* reference diode and g is tied to dr, so the pin current keeps the reference
* at its active operating point and the gate line never recharges at wake.
* xuf is a unit 1.15 times wider than the reference units. The extra current
* offsets the drain-induced barrier lowering of xmf between its diode and
* follower states, so the pin moves by 2 mV or less at wake.
xmf    fd    iref  g     vss  sg13_lv_nmos w=2u   l=20u
xfd    fd    enb   vdda  vdda sg13_hv_pmos w=1u   l=0.45u
xfsn   iref  enb   fd    vss  sg13_lv_nmos w=0.3u l=0.13u
xfsp   iref  en    fd    vdda sg13_lv_pmos w=0.3u l=1u
xuf    g     g     sf    vss  sg13_lv_nmos w=6.9u l=12u   $ 1.15 x unit, sleep and wake pin levels agree
xrf    sf    wf    vss        rppd w=0.5u l=2576u b=0
xwf    wf    en    vss   vss  sg13_hv_nmos w=10u  l=0.45u
xsg    g     enb   dr    vss  sg13_lv_nmos w=0.3u l=0.13u
* The output units give up their channel charge when they start to conduct
* and lift g by about 25 mV. The falling enb takes a similar charge back.
* Both must land together. An upward step of g outlasts a downward one,
* because only xuf pulls g down.
xqk    g     enb   cap_cmim w=4.5u l=4.5u                         $ 30 fF, the units' charge with y kicked

* ---------------------------------------------------------------------------
* Amplifier supply and loads
* ---------------------------------------------------------------------------
* Every output amplifier xa is a PMOS common-source stage whose source line y
* is shared with the replica xar. xar sits on the reference drain dr and sets
* the load current through xnr, so each output drain settles at dr whatever
* the amplifier threshold. The loads are long and narrow so that xnr stays
* saturated at ff_hot, where a wide load sat at 90 mV and put a 10 mV offset
* on every output drain.
xsy    ty    enb   vdda  vdda sg13_hv_pmos w=1u   l=0.45u
xry    ty    y     vss        rppd w=0.5u l=2885u b=0
* Wake-up of the amplifiers
* Charging y through xry alone took 0.15 to 0.3 us, and the units then
* conducted well after xqk had pulled g down. The rising en lifts y by about
* 0.4 V, so the cascode gates rise with the enable edge. xky holds y and the
* capacitor at vss in sleep.
xqy    y     en    cap_cmim w=11.5u l=11.5u                      $ 0.2 pF, near the amplifiers' own load on y
xky    y     enb   vss   vss  sg13_hv_nmos w=0.3u l=0.45u         $ thick oxide, off in use
xar    nk    dr    y     y    sg13_lv_pmos w=2u   l=2u
xnr    nk    nk    vss   vss  sg13_lv_nmos w=0.3u l=10u

* ---------------------------------------------------------------------------
* Outputs, 100 nA
* ---------------------------------------------------------------------------
* In sleep the cascode gate is clamped, the resistor foot is opened, and the
* unit source is held at the reference source level by xh, so the unit keeps
* its gate-source voltage and the source never moves at wake.
xo1    d1    g     s1    vss  sg13_lv_nmos w=6u   l=12u
xr1    s1    w1    vss        rppd w=0.5u l=2885u b=0
xw1    w1    en    vss   vss  sg13_hv_nmos w=20u  l=0.45u
xh1    s1    enb   sr1   vss  sg13_lv_nmos w=0.15u l=0.13u
xc1    ib_opamp g1 d1    vss  sg13_lv_nmos w=2u   l=2u
xa1    g1    d1    y     y    sg13_lv_pmos w=2u   l=2u
xl1    g1    nk    vss   vss  sg13_lv_nmos w=0.3u l=10u
xk1    g1    enb   vss   vss  sg13_hv_nmos w=0.3u l=0.45u

xo2    d2    g     s2    vss  sg13_lv_nmos w=6u   l=12u
xr2    s2    w2    vss        rppd w=0.5u l=2885u b=0
xw2    w2    en    vss   vss  sg13_hv_nmos w=20u  l=0.45u
xh2    s2    enb   sr1   vss  sg13_lv_nmos w=0.15u l=0.13u
xc2    ib_vi g2    d2    vss  sg13_lv_nmos w=2u   l=2u
xa2    g2    d2    y     y    sg13_lv_pmos w=2u   l=2u
xl2    g2    nk    vss   vss  sg13_lv_nmos w=0.3u l=10u
xk2    g2    enb   vss   vss  sg13_hv_nmos w=0.3u l=0.45u

xo3    d3    g     s3    vss  sg13_lv_nmos w=6u   l=12u
xr3    s3    w3    vss        rppd w=0.5u l=2885u b=0
xw3    w3    en    vss   vss  sg13_hv_nmos w=20u  l=0.45u
xh3    s3    enb   sr1   vss  sg13_lv_nmos w=0.15u l=0.13u
xc3    ib_comp g3  d3    vss  sg13_lv_nmos w=2u   l=2u
xa3    g3    d3    y     y    sg13_lv_pmos w=2u   l=2u
xl3    g3    nk    vss   vss  sg13_lv_nmos w=0.3u l=10u
xk3    g3    enb   vss   vss  sg13_hv_nmos w=0.3u l=0.45u

xo4    d4    g     s4    vss  sg13_lv_nmos w=6u   l=12u
xr4    s4    w4    vss        rppd w=0.5u l=2885u b=0
xw4    w4    en    vss   vss  sg13_hv_nmos w=20u  l=0.45u
xh4    s4    enb   sr1   vss  sg13_lv_nmos w=0.15u l=0.13u
xc4    ib_vth g4   d4    vss  sg13_lv_nmos w=2u   l=2u
xa4    g4    d4    y     y    sg13_lv_pmos w=2u   l=2u
xl4    g4    nk    vss   vss  sg13_lv_nmos w=0.3u l=10u
xk4    g4    enb   vss   vss  sg13_hv_nmos w=0.3u l=0.45u
* The itc and recip blocks park their gates low in sleep. xp4 to xp6 then
* short the cascode, so the pin settles at the unit's source level and no
* current flows. Parked at vss, each cascode drew 22 nA of the pin current
* at ff, 125 C, and the reference slept 72 mV low.
xp4    ib_vth enb   d4    vss  sg13_hv_nmos w=0.3u l=0.45u   $ thick oxide, off in use

* ---------------------------------------------------------------------------
* Outputs, 100 nA, translinear loop
* ---------------------------------------------------------------------------
xo5    d5    g     s5    vss  sg13_lv_nmos w=6u   l=12u
xr5    s5    w5    vss        rppd w=0.5u l=2885u b=0
xw5    w5    en    vss   vss  sg13_hv_nmos w=20u  l=0.45u
xh5    s5    enb   sr1   vss  sg13_lv_nmos w=0.15u l=0.13u
xc5    ib_rcp1 g5  d5    vss  sg13_lv_nmos w=2u   l=2u
xa5    g5    d5    y     y    sg13_lv_pmos w=2u   l=2u
xl5    g5    nk    vss   vss  sg13_lv_nmos w=0.3u l=10u
xk5    g5    enb   vss   vss  sg13_hv_nmos w=0.3u l=0.45u
xp5    ib_rcp1 enb   d5    vss  sg13_hv_nmos w=0.3u l=0.45u   $ thick oxide, off in use

xo6    d6    g     s6    vss  sg13_lv_nmos w=6u   l=12u
xr6    s6    w6    vss        rppd w=0.5u l=2885u b=0
xw6    w6    en    vss   vss  sg13_hv_nmos w=20u  l=0.45u
xh6    s6    enb   sr1   vss  sg13_lv_nmos w=0.15u l=0.13u
xc6    ib_rcp2 g6  d6    vss  sg13_lv_nmos w=2u   l=2u
xa6    g6    d6    y     y    sg13_lv_pmos w=2u   l=2u
xl6    g6    nk    vss   vss  sg13_lv_nmos w=0.3u l=10u
xk6    g6    enb   vss   vss  sg13_hv_nmos w=0.3u l=0.45u
xp6    ib_rcp2 enb   d6    vss  sg13_hv_nmos w=0.3u l=0.45u   $ thick oxide, off in use

* ---------------------------------------------------------------------------
* Estimated wire loads
* ---------------------------------------------------------------------------
cw_vdda      vdda      vss 6f
cw_en        en        vss 12f
cw_enb       enb       vss 12f
cw_iref      iref      vss 6f
cw_g         g         vss 15f
cw_dr        dr        vss 4f
cw_cx        cx        vss 2f
cw_fd        fd        vss 2f
cw_sf        sf        vss 2f
cw_wf        wf        vss 2f
cw_mr1       mr1       vss 2f
cw_mr2       mr2       vss 2f
cw_sr1       sr1       vss 8f
cw_sr2       sr2       vss 2f
cw_rr1       rr1       vss 2f
cw_rr2       rr2       vss 2f
cw_wr1       wr1       vss 2f
cw_wr2       wr2       vss 2f
cw_ty        ty        vss 2f
cw_y         y         vss 8f
cw_nk        nk        vss 8f
cw_d1        d1        vss 3f
cw_s1        s1        vss 3f
cw_w1        w1        vss 2f
cw_g1        g1        vss 3f
cw_d2        d2        vss 3f
cw_s2        s2        vss 3f
cw_w2        w2        vss 2f
cw_g2        g2        vss 3f
cw_d3        d3        vss 3f
cw_s3        s3        vss 3f
cw_w3        w3        vss 2f
cw_g3        g3        vss 3f
cw_d4        d4        vss 3f
cw_s4        s4        vss 3f
cw_w4        w4        vss 2f
cw_g4        g4        vss 3f
cw_d5        d5        vss 3f
cw_s5        s5        vss 3f
cw_w5        w5        vss 2f
cw_g5        g5        vss 3f
cw_d6        d6        vss 3f
cw_s6        s6        vss 3f
cw_w6        w6        vss 2f
cw_g6        g6        vss 3f
cw_ib_opamp  ib_opamp  vss 2f
cw_ib_vi     ib_vi     vss 2f
cw_ib_comp   ib_comp   vss 2f
cw_ib_vth    ib_vth    vss 2f
cw_ib_rcp1   ib_rcp1   vss 2f
cw_ib_rcp2   ib_rcp2   vss 2f
.ends bias
