* ============================================================================
* ptat_core.sp   cascaded weak-inversion PTAT voltage generator
* ============================================================================
.subckt ptat_core vdda vss en enb vptat

* ---------------------------------------------------------------------------
* Supply switch and PMOS mirror
* ---------------------------------------------------------------------------
* Thick-oxide switch, because a thin-oxide one leaks about 35 nA at ff, 125 C.
xsw   vsw   enb  vdda  vdda sg13_hv_pmos w=2u     l=0.45u

* self-cascoded units of 20 nA, main W/L 1/4, cascode W/L 2
xpam  pas   pg   vsw   vsw  sg13_lv_pmos w=2u     l=4u    ng=2
xpac  pg    pg   pas   vsw  sg13_lv_pmos w=4u     l=1u    ng=2
xpbm  pbs   pg   vsw   vsw  sg13_lv_pmos w=8u     l=4u    ng=8
xpbc  dc1   pg   pbs   vsw  sg13_lv_pmos w=16u    l=1u    ng=8
xpcm  pcs   pg   vsw   vsw  sg13_lv_pmos w=8u     l=4u    ng=8
xpcc  dc7   pg   pcs   vsw  sg13_lv_pmos w=16u    l=1u    ng=8
xpdm  pds   pg   vsw   vsw  sg13_lv_pmos w=2u     l=4u    ng=2
xpdc  dc8   pg   pds   vsw  sg13_lv_pmos w=4u     l=1u    ng=2
xpym  pys   pg   vsw   vsw  sg13_lv_pmos w=1u     l=4u
xpyc  ycas  pg   pys   vsw  sg13_lv_pmos w=2u     l=1u
xpxm  pxs   pg   vsw   vsw  sg13_lv_pmos w=1u     l=4u
xpxc  ycas2 pg   pxs   vsw  sg13_lv_pmos w=2u     l=1u
xpzm  pzs   pg   vsw   vsw  sg13_lv_pmos w=1u     l=4u
xpzc  ytop  pg   pzs   vsw  sg13_lv_pmos w=2u     l=1u

* ---------------------------------------------------------------------------
* Cascode gate bias
* ---------------------------------------------------------------------------
* The gap between the hv and lv thresholds holds the sensing drains near
* 0.24 V at every corner. The diodes were halved with the cascode fingers,
* so the gap holds and the bias nodes stay light at wake.
xmy   ycas  ycas  vss   vss  sg13_hv_nmos w=2u     l=1u
xmy2  ycas2 ycas2 n1    vss  sg13_hv_nmos w=4u     l=1u
xmz   ytop  ytop  vptat vss  sg13_hv_nmos w=1u     l=1u

* ---------------------------------------------------------------------------
* Cell 1, K = 21.5 x 3.9
* ---------------------------------------------------------------------------
* M1 stays above 80 nA/sq at ff, 125 C so that g1 is not driven below vss.
xm1   d1    g1    vss   vss  sg13_lv_nmos w=2.5u   l=1u    ng=2
xm2   d2    g1    n1    vss  sg13_lv_nmos w=53.75u l=1u    ng=43
* Cascodes scaled like M1 and M2, so that Vds1 = Vds2. Fingers of 0.3 um
* and a 4-finger xmc3 keep d2, dc2 and the bias nodes light, which the
* master branch has to charge at wake.
xmc1  dc1   ycas  d1    vss  sg13_lv_nmos w=0.6u   l=0.5u  ng=2
xmc2  dc2   ycas  d2    vss  sg13_lv_nmos w=12.9u  l=0.5u  ng=43
xmc3  pg    ytop  dc2   vss  sg13_lv_nmos w=1.2u   l=0.5u  ng=4
* Level shift. xms1 takes a share of the M1 branch that falls with
* temperature, so the current ratio drops at cold. With xms2 in cell 2 this
* cancels the offset of about 23 K times the slope that a stacked pair shows
* on this kit. Most of the correction sits in cell 2, where the gate node
* is lighter and start-up rings less.
xpd1  g1    g1    dc1   dc1  sg13_lv_pmos w=0.3u   l=5u
xms1  g1    g1    vss   vss  sg13_lv_nmos w=0.45u  l=5u
* Sets the loop current, about 0.37 uA through 310 kohm. It was 450 kohm
* until the drawn core, with its wiring, took 6.4 us to start.
xr1   n1    vss   vss   rppd w=0.5u   l=60u   b=9

* ---------------------------------------------------------------------------
* Cell 2, K = 21.5 x 3.9
* ---------------------------------------------------------------------------
xm7   d7    g2    n1    vss  sg13_lv_nmos w=5u     l=1u    ng=4
xm8   d8    g2    vptat vss  sg13_lv_nmos w=107.5u l=1u    ng=86
* cascodes scaled like M7 and M8, in fingers of 0.3 um as in cell 1
xmc7  dc7   ycas2 d7    vss  sg13_lv_nmos w=1.2u   l=0.5u  ng=4
xmc8  dc8   ycas2 d8    vss  sg13_lv_nmos w=25.8u  l=0.5u  ng=86
xpd2  g2    g2    dc7   dc7  sg13_lv_pmos w=0.3u   l=5u
xms2  g2    g2    n1    vss  sg13_lv_nmos w=1.6u   l=2.5u

* ---------------------------------------------------------------------------
* Output sink
* ---------------------------------------------------------------------------
* Long and narrow so that dc8 sits 0.2 V above d8 at ff, 125 C. Its gate
* area compensates the loop. At l=30u with the 310 kohm xr1, vptat moved
* by 0.8 % between 1.08 and 1.32 V at 125 C.
xm9   vptat dc8   n1    vss  sg13_lv_nmos w=0.15u  l=20u

* Feedforward from vptat to the sink gate, so that xm9 follows an output
* overshoot at wake at once instead of waiting for the 2-unit dc8 branch.
* About 0.23 pF, the fastest settling at tt, ss_cold and ff_hot together.
xcf   dc8   vptat cap_cmim w=20u l=7.5u

* ---------------------------------------------------------------------------
* Start-up
* ---------------------------------------------------------------------------
* sk is held high in sleep and pulls the mirror gate down at wake. The
* xmc3 gate bias discharges it once current flows, and no current remains.
* It sits 0.2 V above the ycas diode at ss_cold, so the kick ends sooner.
xskr  sk    en    vdda  vdda sg13_hv_pmos w=0.3u   l=1u
xskc  sk    vdda  cap_cmim w=6u l=6u
xskd  sk    ytop  vss   vss  sg13_hv_nmos w=1u     l=0.45u
xsu   pg    sk    xsen  vss  sg13_hv_nmos w=0.3u   l=1u
xsen  xsen  en    vss   vss  sg13_hv_nmos w=0.3u   l=0.45u

* ---------------------------------------------------------------------------
* Sleep clamps
* ---------------------------------------------------------------------------
xcg1  g1    enb   vss   vss  sg13_hv_nmos w=0.3u   l=0.45u
xcg2  g2    enb   vss   vss  sg13_hv_nmos w=0.3u   l=0.45u
xcy   ycas  enb   vss   vss  sg13_hv_nmos w=0.3u   l=0.45u
xcy2  ycas2 enb   vss   vss  sg13_hv_nmos w=0.3u   l=0.45u
xcz   ytop  enb   vss   vss  sg13_hv_nmos w=0.3u   l=0.45u
xco   vptat enb   vss   vss  sg13_hv_nmos w=0.3u   l=0.45u

.ends ptat_core
