* ------------------------------------------------------------------
* vi_mirror.sp   degenerated cascoded PMOS driver, 1:4 copy and sink
* ------------------------------------------------------------------
.subckt vi_mirror vdda vss en enb ib_vi gate r1top ia

* ==================================================================
* source degeneration
* ==================================================================
* 6 Ru under the driver and 24 Ru under the copy: gm*Rs near 3 cuts the
* driver's loop gain from 7 to about 1.7, and Ia*Rs = 6/13 of vptat.
xrsd01 vdda   rsd1   vss rppd w=0.5u l=49u b=0
xrsd02 rsd1   rsd2   vss rppd w=0.5u l=49u b=0
xrsd03 rsd2   rsd3   vss rppd w=0.5u l=49u b=0
xrsd04 rsd3   rsd4   vss rppd w=0.5u l=49u b=0
xrsd05 rsd4   rsd5   vss rppd w=0.5u l=49u b=0
xrsd06 rsd5   srcd   vss rppd w=0.5u l=49u b=0
xrsc01 vdda   rsc1   vss rppd w=0.5u l=49u b=0
xrsc02 rsc1   rsc2   vss rppd w=0.5u l=49u b=0
xrsc03 rsc2   rsc3   vss rppd w=0.5u l=49u b=0
xrsc04 rsc3   rsc4   vss rppd w=0.5u l=49u b=0
xrsc05 rsc4   rsc5   vss rppd w=0.5u l=49u b=0
xrsc06 rsc5   rsc6   vss rppd w=0.5u l=49u b=0
xrsc07 rsc6   rsc7   vss rppd w=0.5u l=49u b=0
xrsc08 rsc7   rsc8   vss rppd w=0.5u l=49u b=0
xrsc09 rsc8   rsc9   vss rppd w=0.5u l=49u b=0
xrsc10 rsc9   rsc10  vss rppd w=0.5u l=49u b=0
xrsc11 rsc10  rsc11  vss rppd w=0.5u l=49u b=0
xrsc12 rsc11  rsc12  vss rppd w=0.5u l=49u b=0
xrsc13 rsc12  rsc13  vss rppd w=0.5u l=49u b=0
xrsc14 rsc13  rsc14  vss rppd w=0.5u l=49u b=0
xrsc15 rsc14  rsc15  vss rppd w=0.5u l=49u b=0
xrsc16 rsc15  rsc16  vss rppd w=0.5u l=49u b=0
xrsc17 rsc16  rsc17  vss rppd w=0.5u l=49u b=0
xrsc18 rsc17  rsc18  vss rppd w=0.5u l=49u b=0
xrsc19 rsc18  rsc19  vss rppd w=0.5u l=49u b=0
xrsc20 rsc19  rsc20  vss rppd w=0.5u l=49u b=0
xrsc21 rsc20  rsc21  vss rppd w=0.5u l=49u b=0
xrsc22 rsc21  rsc22  vss rppd w=0.5u l=49u b=0
xrsc23 rsc22  rsc23  vss rppd w=0.5u l=49u b=0
xrsc24 rsc23  srcc   vss rppd w=0.5u l=49u b=0

* ==================================================================
* driver and copy
* ==================================================================
* unit w=2u l=2u at Ia/4, four units drive R1 and one feeds the sink
xmdrv   drvd   gate  srcd  vdda sg13_lv_pmos w=8u l=2u ng=4
xmcopy  copyd  gate  srcc  vdda sg13_lv_pmos w=2u l=2u
xmdrvc  r1top  vbc   drvd  vdda sg13_lv_pmos w=8u l=1u ng=4
xmcopyc sinkin vbc   copyd vdda sg13_lv_pmos w=2u l=1u

* ==================================================================
* cascode bias
* ==================================================================
* 100 nA input diode and a 50 nA copy for vbn
xmbin   ib_vi  ib_vi vdda  vdda sg13_lv_pmos w=1u   l=2u
xmbn    vbn    ib_vi vdda  vdda sg13_lv_pmos w=0.5u l=2u
* vbn: a thick-oxide diode at 100 times the sink cascodes' current density, so the
* bottom devices keep nVT*ln(100), 6 to 7 VT, at every temperature
xmrsc   vbn    vbn   vss   vss  sg13_hv_nmos w=0.5u l=25u
* Driver replica in moderate inversion and cascode replica: the driver keeps
* about 0.2 V across it at ff and 125 C, where Ia*Rs is largest.
xmrdrv  vrep   vrep  vcsw  vdda sg13_lv_pmos w=0.5u l=6u
xmrcas  vbc    vbc   vrep  vdda sg13_lv_pmos w=0.5u l=1u
xmnbc   vbc    vbn   vbcsw vss  sg13_hv_nmos w=0.5u l=25u

* ==================================================================
* 1:1 sink
* ==================================================================
* Wide-swing cascode with W/L 1/16 bottom devices: both bottom devices see
* the same Vds, and their Vgs stays about 0.08 V above it at ff and 125 C.
* Thick-oxide cascodes: ia follows vdda through the reciprocal's rail, and
* the drain-induced barrier lowering of thin-oxide cascodes passed 0.15 % of
* Ia per 0.24 V on to the bottom devices. Short, so vbn charges quickly.
xmsinc  sinkin vbn    sinka vss sg13_hv_nmos w=8u l=1u ng=2
xmsinb  sinka  sinkin vss   vss sg13_lv_nmos w=1u l=16u
xmsoutc ia     vbn    sinkb vss sg13_hv_nmos w=8u l=1u ng=2
xmsoutb sinkb  sinkin vss   vss sg13_lv_nmos w=1u l=16u

* ==================================================================
* power-down
* ==================================================================
* Thick-oxide switches: they leak picoamperes where a thin-oxide device at
* ff and 125 C leaks nanoamperes into sinkin. The reciprocal block parks ia.
xswbin  ib_vi  en    vdda  vdda sg13_hv_pmos w=0.5u l=0.45u
xswvbc  vbc    en    vdda  vdda sg13_hv_pmos w=0.5u l=0.45u
xswcs   vcsw   enb   vdda  vdda sg13_hv_pmos w=1u   l=0.45u
xswbcn  vbcsw  en    vss   vss  sg13_hv_nmos w=1u   l=0.45u
xswvbn  vbn    enb   vss   vss  sg13_hv_nmos w=0.5u l=0.45u
xswsin  sinkin enb   vss   vss  sg13_hv_nmos w=0.5u l=0.45u

* ==================================================================
* estimated wire loads
* ==================================================================
cw_vdda    vdda    vss 20f
cw_en      en      vss 3f
cw_enb     enb     vss 4.5f
cw_ib_vi   ib_vi   vss 4f
cw_gate    gate    vss 3f
cw_r1top   r1top   vss 2f
cw_ia      ia      vss 2.5f
cw_drvd    drvd    vss 2f
cw_copyd   copyd   vss 2f
cw_srcd    srcd    vss 2f
cw_srcc    srcc    vss 2f
cw_vbc     vbc     vss 5f
cw_vbn     vbn     vss 4f
cw_vrep    vrep    vss 2f
cw_vcsw    vcsw    vss 2f
cw_vbcsw   vbcsw   vss 2f
cw_sinkin  sinkin  vss 4f
cw_sinka   sinka   vss 2f
cw_sinkb   sinkb   vss 2f
cw_rsd1    rsd1    vss 2f
cw_rsd2    rsd2    vss 2f
cw_rsd3    rsd3    vss 2f
cw_rsd4    rsd4    vss 2f
cw_rsd5    rsd5    vss 2f
cw_rsc1    rsc1    vss 2f
cw_rsc2    rsc2    vss 2f
cw_rsc3    rsc3    vss 2f
cw_rsc4    rsc4    vss 2f
cw_rsc5    rsc5    vss 2f
cw_rsc6    rsc6    vss 2f
cw_rsc7    rsc7    vss 2f
cw_rsc8    rsc8    vss 2f
cw_rsc9    rsc9    vss 2f
cw_rsc10   rsc10   vss 2f
cw_rsc11   rsc11   vss 2f
cw_rsc12   rsc12   vss 2f
cw_rsc13   rsc13   vss 2f
cw_rsc14   rsc14   vss 2f
cw_rsc15   rsc15   vss 2f
cw_rsc16   rsc16   vss 2f
cw_rsc17   rsc17   vss 2f
cw_rsc18   rsc18   vss 2f
cw_rsc19   rsc19   vss 2f
cw_rsc20   rsc20   vss 2f
cw_rsc21   rsc21   vss 2f
cw_rsc22   rsc22   vss 2f
cw_rsc23   rsc23   vss 2f

.ends vi_mirror
