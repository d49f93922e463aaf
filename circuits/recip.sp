* ----------------------------------------------------------------------------
* recip.sp    Translinear reciprocal, Ib = Iref^2/Ia
* ----------------------------------------------------------------------------

.subckt recip vdda vss en enb ia ib_rcp1 ib_rcp2 ib

* ----------------------------------------------------------------------------
* Supply switches
* ----------------------------------------------------------------------------
* A and B share the rail top. A and C run at one density, so mid sits at the
* level of top, and the rppd drop (0.1 to 0.15 V, no vdda term) is the
* headroom of the feeder xf.
xsw      topr  enb  vdda vdda  sg13_hv_pmos w=4u   l=0.45u            $ 1 mV at 0.3 uA
xrdrop   topr  top  vss        rppd w=0.5u l=768u b=0                 $ 400 kOhm
xswf     topf  enb  vdda vdda  sg13_hv_pmos w=1u   l=0.45u            $ 4 mV at 140 nA

* ----------------------------------------------------------------------------
* Translinear loop
* ----------------------------------------------------------------------------
* Vsg(a) - Vsg(c) + Vsg(d) - Vsg(b) = 0, so (Ia/4)*Ib = Iref^2.
* The four devices run at one current density at 125 C. Each drain junction
* then leaks one share of its channel current (under 1 %), and the shares
* cancel to second order in the spread of Ia. The width alone sets that
* share and the length the inversion coefficient, so L is short.
xa       ia       ia       top  top   sg13_lv_pmos w=96u l=4u ng=48   $ 2.4 x B, Ia/4 = 0.24 uA at 125 C
xb       ib_rcp2  ib_rcp2  top  top   sg13_lv_pmos w=40u l=4u ng=20   $ IC 0.05 at 100 nA, 125 C
xc       cdr      ia       mid  mid   sg13_lv_pmos w=40u l=4u ng=20   $ as B
xd       out      ib_rcp2  mid  mid   sg13_lv_pmos w=16u l=4u ng=8    $ 0.4 x B, Ib = 40 nA at 125 C

* diode node loads
* The loop gates rise with top and mid at wake-up. These caps hold ia and
* ib_rcp2 below their final level, so the diodes charge them up quickly
* instead of the sinks discharging them slowly. The cap on ia is sized
* against the op-amp's start at ss and -40 C. Smaller, it let ia climb to
* top minus 0.15 V before the Ia/4 sink started, and larger, it slowed the
* loop's own settling.
xcia     ia       vss  cap_cmim w=24u l=24u                            $ 0.87 pF, 0.75 of the gate load
xcrcp2   ib_rcp2  vss  cap_cmim w=10u l=10u                            $ 0.15 pF

* ----------------------------------------------------------------------------
* Follower feed and drain levels
* ----------------------------------------------------------------------------
* ib_rcp1 drives the feeder of mid, so C carries exactly the rcp1 sink.
* xcc and xcas sit on the same gate at the density of each other, so C and
* D see the same drain voltage.
* xhv holds the drain of xcas near 0.5 V, so the thin-oxide gate of xcas sees
* little gate-drain voltage and its tunnelling current hardly follows vdda.
xf       mid      ib_rcp1  topf topf  sg13_lv_pmos w=1u    l=6u          $ W/L 1/6 at 140 nA: Vsg sets Vsd of C and D
xcc      ib_rcp1  ib_rcp1  cdr  cdr   sg13_lv_pmos w=40u   l=0.5u ng=8   $ level shift, W/L 80 at 100 nA
xcas     hs       ib_rcp1  out  out   sg13_lv_pmos w=16u   l=0.5u ng=4   $ output cascode, W/L 32 at 40 nA, own well
xhv      ib       vss      hs   hs    sg13_hv_pmos w=8u    l=1u ng=2     $ thick-oxide second cascode, no gate leakage

* ----------------------------------------------------------------------------
* Sleep clamps
* ----------------------------------------------------------------------------
* Every loop node is parked on ib_rcp1, which bias holds at its unit source
* level (0.13 to 0.16 V). No loop device then has a drain-source voltage, so
* nothing leaks from the pin, and the gates still sit low, so the diodes pull
* them up hard at wake-up. ia is parked here alone.
xclia    ia       enb  ib_rcp1  vss   sg13_hv_nmos w=0.3u l=1u
xclr2    ib_rcp2  enb  ib_rcp1  vss   sg13_hv_nmos w=0.3u l=1u
* The rails are parked too. Left floating after the switches open, they
* stalled the transient at power-down after a conversion at 125 C.
xcltop   top      enb  ib_rcp1  vss   sg13_hv_nmos w=0.3u l=1u
xclmid   mid      enb  ib_rcp1  vss   sg13_hv_nmos w=0.3u l=1u
xcltopf  topf     enb  ib_rcp1  vss   sg13_hv_nmos w=0.3u l=1u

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
