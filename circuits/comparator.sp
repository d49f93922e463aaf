* ----------------------------------------------------------------------------
* comparator.sp    Two-stage open-loop ramp comparator
* ----------------------------------------------------------------------------

.subckt comparator vdda vss en enb ib_comp inp inn out

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
xpb      ib_comp  ib_comp  vdda  vdda  sg13_lv_pmos w=2u l=4u            $ 100 nA reference diode
xpt1     tail     ib_comp  vdda  vdda  sg13_lv_pmos w=2u l=4u            $ tail, 6 x 100 nA
xpt2     tail     ib_comp  vdda  vdda  sg13_lv_pmos w=2u l=4u
xpt3     tail     ib_comp  vdda  vdda  sg13_lv_pmos w=2u l=4u
xpt4     tail     ib_comp  vdda  vdda  sg13_lv_pmos w=2u l=4u
xpt5     tail     ib_comp  vdda  vdda  sg13_lv_pmos w=2u l=4u
xpt6     tail     ib_comp  vdda  vdda  sg13_lv_pmos w=2u l=4u
xps1     o2       ib_comp  vdda  vdda  sg13_lv_pmos w=2u l=4u            $ second stage, 4 x 100 nA
xps2     o2       ib_comp  vdda  vdda  sg13_lv_pmos w=2u l=4u
xps3     o2       ib_comp  vdda  vdda  sg13_lv_pmos w=2u l=4u
xps4     o2       ib_comp  vdda  vdda  sg13_lv_pmos w=2u l=4u

* ----------------------------------------------------------------------------
* Input stage
* ----------------------------------------------------------------------------
xinp     d1       inp      tail  tail  sg13_lv_pmos w=16u l=2u ng=4      $ IC 0.1 at 300 nA, long for gain
xinn     o1       inn      tail  tail  sg13_lv_pmos w=16u l=2u ng=4
xmd      d1       d1       sd    vss   sg13_lv_nmos w=1u l=4u            $ mirror load, Vgs above 4VT at 125 C
xmo      o1       d1       so    vss   sg13_lv_nmos w=1u l=4u

* ----------------------------------------------------------------------------
* Second stage and output
* ----------------------------------------------------------------------------
* xn2 runs at the current density of the mirror when xps carries 400 nA, so
* the stage trips at balance and the systematic offset stays near zero.
xn2      o2       o1       s2    vss   sg13_lv_nmos w=1.33u l=4u         $ 400/300 x the mirror
xoutp    out      o2       vdda  vdda  sg13_lv_pmos w=1u l=0.5u          $ long channel, low leakage
xoutn    out      o2       vss   vss   sg13_lv_nmos w=0.5u l=0.5u

* ----------------------------------------------------------------------------
* Sleep
* ----------------------------------------------------------------------------
* The bias gate goes to vdda, o1 to vss and o2 to vdda, so out is low.
* Every NMOS source has a thick-oxide series switch, because a thin-oxide
* NMOS with its gate at vss still passes tens of nA at 125 C, ff. The
* switches run at one current density, so their drops do not unbalance
* the mirror or move the trip point.
xsb      ib_comp  en       vdda  vdda  sg13_hv_pmos w=0.5u l=0.5u
xso1     o1       enb      vss   vss   sg13_hv_nmos w=0.3u l=0.5u
xso2     o2       en       vdda  vdda  sg13_hv_pmos w=0.3u l=0.5u
xsd      sd       en       vss   vss   sg13_hv_nmos w=1u l=0.5u          $ 300 nA
xso      so       en       vss   vss   sg13_hv_nmos w=1u l=0.5u
xs2      s2       en       vss   vss   sg13_hv_nmos w=1.33u l=0.5u       $ 400 nA, same density

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
cw_ib_comp  ib_comp  vss  7f
cw_tail     tail     vss  4f
cw_inp      inp      vss  2f
cw_inn      inn      vss  2f
cw_d1       d1       vss  3f
cw_o1       o1       vss  3f
cw_o2       o2       vss  7f
cw_out      out      vss  2f
cw_sd       sd       vss  1f
cw_so       so       vss  1f
cw_s2       s2       vss  1f
cw_en       en       vss  2f
cw_enb      enb      vss  1f

.ends comparator
