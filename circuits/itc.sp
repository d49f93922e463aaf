* ----------------------------------------------------------------------------
* itc.sp    Ramp capacitor, reset switch and threshold source
* ----------------------------------------------------------------------------

.subckt itc vdda vss en enb ramp_rst ib_vth vramp vthtop

* ----------------------------------------------------------------------------
* Ramp capacitor
* ----------------------------------------------------------------------------
* Four equal units, 4 x 2,659 um^2 = 10,638 um^2, about 15.9 pF. Sized on the
* whole chain to centre the corners in the gain-trim range (tt at code 14).
xcr1     vramp  vss  cap_cmim w=51.57u l=51.57u
xcr2     vramp  vss  cap_cmim w=51.57u l=51.57u
xcr3     vramp  vss  cap_cmim w=51.57u l=51.57u
xcr4     vramp  vss  cap_cmim w=51.57u l=51.57u

* ----------------------------------------------------------------------------
* Reset switch
* ----------------------------------------------------------------------------
* Thick oxide for low leakage at 125 C. The half-length dummy is driven by
* the inverted reset and takes back the channel charge that the switch
* releases onto vramp. Both charges scale with vdda, so the residue does not.
* Ib flows through the closed switch until release, so the ramp starts at
* Ib*Ron, and Ron follows vdda. At W/L 0.3/1 with the 40 to 70 nA of Ib
* that moved the count by 1.7 to 3.2 LSB between 1.08 and 1.32 V. Seven
* units of the old switch sit in parallel. A single W = 2 um device stalled
* the transient at release (timestep too small on vramp) at some corners.
xrst     vramp  ramp_rst  vss    vss   sg13_hv_nmos w=0.3u l=1u m=7     $ Ron / 7; 30 pA off at 125 C, ff
xdum     vramp  rstb      vramp  vss   sg13_hv_nmos w=0.3u l=0.5u m=7   $ half the gate area of xrst
xrinvp   rstb   ramp_rst  vdda   vdda  sg13_lv_pmos w=0.5u l=0.13u
xrinvn   rstb   ramp_rst  vss    vss   sg13_lv_nmos w=0.3u l=0.13u

* sleep clamp, holds vramp when ramp_rst is not driven high
xslp     vramp  enb       vss    vss   sg13_hv_nmos w=0.3u l=2u       $ 3.5 pA at 125 C, ff

* ----------------------------------------------------------------------------
* Threshold current source
* ----------------------------------------------------------------------------
* Self-biased low-voltage cascode. The cascodes share the mirror gate,
* so the mirror devices run at equal Vsd (0.1 to 0.2 V) on both sides. The
* cascodes are kept narrow because their gate-drain tunnelling current
* follows vdda at 125 C.
* One switch feeds both mirror sources, so it adds no mismatch. In sleep the
* bias block parks the gate at its unit source level, 0.13 to 0.16 V. At
* wake-up the diode then charges its 0.5 pF gate
* up from below with a large current, instead of the 100 nA sink pulling it
* down from vdda (16 us at ff_hot).
xsws     vsrc    enb     vdda  vdda  sg13_hv_pmos w=4u l=0.45u         $ 0.3 mV at 200 nA
xm1      n1      ib_vth  vsrc  vdda  sg13_lv_pmos w=2u  l=64u          $ 128 um^2 near strong inversion: ratio sigma 0.3 %
xm1c     ib_vth  ib_vth  n1    n1    sg13_lv_pmos w=10u l=1u ng=2      $ W/L 10, 20 x the mirror
xm2      n2      ib_vth  vsrc  vdda  sg13_lv_pmos w=2u  l=64u
xm2c     vthtop  ib_vth  n2    n2    sg13_lv_pmos w=10u l=1u ng=2

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
cw_vramp     vramp     vss  6f
cw_rstb      rstb      vss  2f
cw_ramp_rst  ramp_rst  vss  3f
cw_ib_vth    ib_vth    vss  4f
cw_n1        n1        vss  1f
cw_n2        n2        vss  1f
cw_vsrc      vsrc      vss  2f
cw_vthtop    vthtop    vss  3f
cw_en        en        vss  1f
cw_enb       enb       vss  1f

.ends itc
