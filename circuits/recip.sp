* ----------------------------------------------------------------------------
* recip.sp    Translinear reciprocal, Ib = Iref^2/Ia
* ----------------------------------------------------------------------------

.subckt recip vdda vss en enb ia ib_rcp1 ib_rcp2 ib

* ----------------------------------------------------------------------------
* Supply switches
* ----------------------------------------------------------------------------
* A and B share the rail top. The rppd drop (20 to 30 mV, no vdda term) gives
* the feeder xf headroom above mid at -40 C, where mid is only
* nVT*ln(Ia/2Iref) below top. A triode switch alone would give a drop that
* follows vdda and moves Ib by 0.15 %.
xsw      topr  enb  vdda vdda  sg13_hv_pmos w=4u   l=0.45u            $ 1 mV at 0.3 uA
xrdrop   topr  top  vss        rppd w=0.5u l=192u b=0                 $ 100 kOhm, 20 to 30 mV
xswf     topf  enb  vdda vdda  sg13_hv_pmos w=1u   l=0.45u            $ 2 mV at 70 nA

* ----------------------------------------------------------------------------
* Translinear loop
* ----------------------------------------------------------------------------
* Vsg(a) - Vsg(c) + Vsg(d) - Vsg(b) = 0, so (Ia/4)*Ib = (Iref/2)^2.
* Gate area is set by matching, since every millivolt of threshold offset
* moves the product by 3 %. L is long rather than W wide, because the drain
* junction leakage at 125 C grows with W. A/B = C/D = 4.8 in W keeps the leakage fraction of C equal to that
* of D, and of A equal to that of B, at 125 C.
* At IC 0.05 the diodes A and B sit at 0.11 V Vsd at ff_hot, so their
* exp(-Vds/VT) term no longer bends the transfer near 125 C.
xa       ia       ia       top  top   sg13_lv_pmos w=120u l=5u ng=48  $ W/L 24: IC 0.05 at 0.24 uA, 125 C
xb       ib_rcp2  ib_rcp2  top  top   sg13_lv_pmos w=25u  l=5u ng=10  $ W/L 5, A/B = 4.8 = Ia/2Iref at 125 C
xc       cdr      ia       mid  mid   sg13_lv_pmos w=120u l=5u ng=48  $ as A
xd       out      ib_rcp2  mid  mid   sg13_lv_pmos w=25u  l=5u ng=10  $ as B

* diode node loads
* The loop gates rise with top and mid at wake-up. These caps hold ia and
* ib_rcp2 below their final level, so the diodes charge them up quickly
* instead of the sinks discharging them slowly.
xcia     ia       vss  cap_cmim w=28u l=28u                            $ 1.2 pF, 0.3 of the gate load
xcrcp2   ib_rcp2  vss  cap_cmim w=14u l=14u                            $ 0.3 pF

* ----------------------------------------------------------------------------
* Follower feed and drain levels
* ----------------------------------------------------------------------------
* ib_rcp1 drives the feeder of mid, so C carries exactly the rcp1 sink.
* xcc and xcas sit on the same gate and give C and D close drain voltages.
* The drain junctions of C and D leak about 5 % of their currents at 125 C,
* and these leaks cancel only while C and D see the same Vsd. The width of
* xcc was set on the trimmed-residual testbench.
* xhv holds the drain of xcas near 0.5 V, so the thin-oxide gate of xcas sees
* little gate-drain voltage and its tunnelling current hardly follows vdda.
xf       mid      ib_rcp1  topf topf  sg13_lv_pmos w=0.5u  l=4u          $ W/L 1/8: Vsg about 0.45 V sets Vsd of C and D
xcc      ib_rcp1  ib_rcp1  cdr  cdr   sg13_lv_pmos w=20u   l=0.5u ng=4   $ level shift, W/L 40, 10 x xcas
xcas     hs       ib_rcp1  out  out   sg13_lv_pmos w=4u    l=1u          $ output cascode, W/L 4, own well
xhv      ib       vss      hs   hs    sg13_hv_pmos w=2u    l=1u          $ thick-oxide second cascode, no gate leakage

* ----------------------------------------------------------------------------
* Sleep clamps
* ----------------------------------------------------------------------------
* Gates are parked at vss, so the diodes pull them up hard at wake-up.
xclia    ia       enb  vss  vss   sg13_hv_nmos w=0.3u l=1u
xclr1    ib_rcp1  enb  vss  vss   sg13_hv_nmos w=0.3u l=1u
xclr2    ib_rcp2  enb  vss  vss   sg13_hv_nmos w=0.3u l=1u
* The loop's rails are parked too. Left floating after the switches open,
* they stalled the transient at power-down after a conversion at 125 C.
xcltop   top      enb  vss  vss   sg13_hv_nmos w=0.3u l=1u
xclmid   mid      enb  vss  vss   sg13_hv_nmos w=0.3u l=1u
xcltopf  topf     enb  vss  vss   sg13_hv_nmos w=0.3u l=1u

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
cw_top      top      vss  3f
cw_topr     topr     vss  2f
cw_topf     topf     vss  2f
cw_ia       ia       vss  4f
cw_ib_rcp1  ib_rcp1  vss  4f
cw_ib_rcp2  ib_rcp2  vss  3f
cw_mid      mid      vss  3f
cw_cdr      cdr      vss  2f
cw_out      out      vss  2f
cw_hs       hs       vss  1f
cw_ib       ib       vss  2f
cw_en       en       vss  1f
cw_enb      enb      vss  4f

.ends recip
