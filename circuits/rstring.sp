* ------------------------------------------------------------------
* rstring.sp   R1, R2 string and gain-trim tap tree
* ------------------------------------------------------------------
.subckt rstring vdda vss r1top vthtop vth g0 g1 g2 g3 g4

* ==================================================================
* R1, 13 units
* ==================================================================
* unit Ru: 96 squares of rppd, 25 kohm typical, one geometry for R1 and R2
xr1_13 r1top  r1_12  vss rppd w=0.5u l=49u b=0
xr1_12 r1_12  r1_11  vss rppd w=0.5u l=49u b=0
xr1_11 r1_11  r1_10  vss rppd w=0.5u l=49u b=0
xr1_10 r1_10  r1_9   vss rppd w=0.5u l=49u b=0
xr1_09 r1_9   r1_8   vss rppd w=0.5u l=49u b=0
xr1_08 r1_8   r1_7   vss rppd w=0.5u l=49u b=0
xr1_07 r1_7   r1_6   vss rppd w=0.5u l=49u b=0
xr1_06 r1_6   r1_5   vss rppd w=0.5u l=49u b=0
xr1_05 r1_5   r1_4   vss rppd w=0.5u l=49u b=0
xr1_04 r1_4   r1_3   vss rppd w=0.5u l=49u b=0
xr1_03 r1_3   r1_2   vss rppd w=0.5u l=49u b=0
xr1_02 r1_2   r1_1   vss rppd w=0.5u l=49u b=0
xr1_01 r1_1   vss    vss rppd w=0.5u l=49u b=0

* ==================================================================
* R2, 116 units, tap k is k units above vss
* ==================================================================
xr2_116 vthtop tap115 vss rppd w=0.5u l=49u b=0
xr2_115 tap115 tap114 vss rppd w=0.5u l=49u b=0
xr2_114 tap114 tap113 vss rppd w=0.5u l=49u b=0
xr2_113 tap113 tap112 vss rppd w=0.5u l=49u b=0
xr2_112 tap112 tap111 vss rppd w=0.5u l=49u b=0
xr2_111 tap111 tap110 vss rppd w=0.5u l=49u b=0
xr2_110 tap110 tap109 vss rppd w=0.5u l=49u b=0
xr2_109 tap109 tap108 vss rppd w=0.5u l=49u b=0
xr2_108 tap108 tap107 vss rppd w=0.5u l=49u b=0
xr2_107 tap107 tap106 vss rppd w=0.5u l=49u b=0
xr2_106 tap106 tap105 vss rppd w=0.5u l=49u b=0
xr2_105 tap105 tap104 vss rppd w=0.5u l=49u b=0
xr2_104 tap104 tap103 vss rppd w=0.5u l=49u b=0
xr2_103 tap103 tap102 vss rppd w=0.5u l=49u b=0
xr2_102 tap102 tap101 vss rppd w=0.5u l=49u b=0
xr2_101 tap101 tap100 vss rppd w=0.5u l=49u b=0
xr2_100 tap100 tap99  vss rppd w=0.5u l=49u b=0
xr2_099 tap99  tap98  vss rppd w=0.5u l=49u b=0
xr2_098 tap98  tap97  vss rppd w=0.5u l=49u b=0
xr2_097 tap97  tap96  vss rppd w=0.5u l=49u b=0
xr2_096 tap96  tap95  vss rppd w=0.5u l=49u b=0
xr2_095 tap95  tap94  vss rppd w=0.5u l=49u b=0
xr2_094 tap94  tap93  vss rppd w=0.5u l=49u b=0
xr2_093 tap93  tap92  vss rppd w=0.5u l=49u b=0
xr2_092 tap92  tap91  vss rppd w=0.5u l=49u b=0
xr2_091 tap91  tap90  vss rppd w=0.5u l=49u b=0
xr2_090 tap90  tap89  vss rppd w=0.5u l=49u b=0
xr2_089 tap89  tap88  vss rppd w=0.5u l=49u b=0
xr2_088 tap88  tap87  vss rppd w=0.5u l=49u b=0
xr2_087 tap87  tap86  vss rppd w=0.5u l=49u b=0
xr2_086 tap86  tap85  vss rppd w=0.5u l=49u b=0
xr2_085 tap85  tap84  vss rppd w=0.5u l=49u b=0
xr2_084 tap84  tap83  vss rppd w=0.5u l=49u b=0
xr2_083 tap83  tap82  vss rppd w=0.5u l=49u b=0
xr2_082 tap82  tap81  vss rppd w=0.5u l=49u b=0
xr2_081 tap81  tap80  vss rppd w=0.5u l=49u b=0
xr2_080 tap80  tap79  vss rppd w=0.5u l=49u b=0
xr2_079 tap79  tap78  vss rppd w=0.5u l=49u b=0
xr2_078 tap78  tap77  vss rppd w=0.5u l=49u b=0
xr2_077 tap77  tap76  vss rppd w=0.5u l=49u b=0
xr2_076 tap76  tap75  vss rppd w=0.5u l=49u b=0
xr2_075 tap75  tap74  vss rppd w=0.5u l=49u b=0
xr2_074 tap74  tap73  vss rppd w=0.5u l=49u b=0
xr2_073 tap73  tap72  vss rppd w=0.5u l=49u b=0
xr2_072 tap72  tap71  vss rppd w=0.5u l=49u b=0
xr2_071 tap71  tap70  vss rppd w=0.5u l=49u b=0
xr2_070 tap70  tap69  vss rppd w=0.5u l=49u b=0
xr2_069 tap69  tap68  vss rppd w=0.5u l=49u b=0
xr2_068 tap68  tap67  vss rppd w=0.5u l=49u b=0
xr2_067 tap67  tap66  vss rppd w=0.5u l=49u b=0
xr2_066 tap66  tap65  vss rppd w=0.5u l=49u b=0
xr2_065 tap65  tap64  vss rppd w=0.5u l=49u b=0
xr2_064 tap64  tap63  vss rppd w=0.5u l=49u b=0
xr2_063 tap63  tap62  vss rppd w=0.5u l=49u b=0
xr2_062 tap62  tap61  vss rppd w=0.5u l=49u b=0
xr2_061 tap61  tap60  vss rppd w=0.5u l=49u b=0
xr2_060 tap60  tap59  vss rppd w=0.5u l=49u b=0
xr2_059 tap59  tap58  vss rppd w=0.5u l=49u b=0
xr2_058 tap58  tap57  vss rppd w=0.5u l=49u b=0
xr2_057 tap57  tap56  vss rppd w=0.5u l=49u b=0
xr2_056 tap56  tap55  vss rppd w=0.5u l=49u b=0
xr2_055 tap55  tap54  vss rppd w=0.5u l=49u b=0
xr2_054 tap54  tap53  vss rppd w=0.5u l=49u b=0
xr2_053 tap53  tap52  vss rppd w=0.5u l=49u b=0
xr2_052 tap52  tap51  vss rppd w=0.5u l=49u b=0
xr2_051 tap51  tap50  vss rppd w=0.5u l=49u b=0
xr2_050 tap50  tap49  vss rppd w=0.5u l=49u b=0
xr2_049 tap49  tap48  vss rppd w=0.5u l=49u b=0
xr2_048 tap48  tap47  vss rppd w=0.5u l=49u b=0
xr2_047 tap47  tap46  vss rppd w=0.5u l=49u b=0
xr2_046 tap46  tap45  vss rppd w=0.5u l=49u b=0
xr2_045 tap45  tap44  vss rppd w=0.5u l=49u b=0
xr2_044 tap44  tap43  vss rppd w=0.5u l=49u b=0
xr2_043 tap43  tap42  vss rppd w=0.5u l=49u b=0
xr2_042 tap42  tap41  vss rppd w=0.5u l=49u b=0
xr2_041 tap41  tap40  vss rppd w=0.5u l=49u b=0
xr2_040 tap40  tap39  vss rppd w=0.5u l=49u b=0
xr2_039 tap39  tap38  vss rppd w=0.5u l=49u b=0
xr2_038 tap38  tap37  vss rppd w=0.5u l=49u b=0
xr2_037 tap37  tap36  vss rppd w=0.5u l=49u b=0
xr2_036 tap36  tap35  vss rppd w=0.5u l=49u b=0
xr2_035 tap35  tap34  vss rppd w=0.5u l=49u b=0
xr2_034 tap34  tap33  vss rppd w=0.5u l=49u b=0
xr2_033 tap33  tap32  vss rppd w=0.5u l=49u b=0
xr2_032 tap32  tap31  vss rppd w=0.5u l=49u b=0
xr2_031 tap31  tap30  vss rppd w=0.5u l=49u b=0
xr2_030 tap30  tap29  vss rppd w=0.5u l=49u b=0
xr2_029 tap29  tap28  vss rppd w=0.5u l=49u b=0
xr2_028 tap28  tap27  vss rppd w=0.5u l=49u b=0
xr2_027 tap27  tap26  vss rppd w=0.5u l=49u b=0
xr2_026 tap26  tap25  vss rppd w=0.5u l=49u b=0
xr2_025 tap25  tap24  vss rppd w=0.5u l=49u b=0
xr2_024 tap24  tap23  vss rppd w=0.5u l=49u b=0
xr2_023 tap23  tap22  vss rppd w=0.5u l=49u b=0
xr2_022 tap22  tap21  vss rppd w=0.5u l=49u b=0
xr2_021 tap21  tap20  vss rppd w=0.5u l=49u b=0
xr2_020 tap20  tap19  vss rppd w=0.5u l=49u b=0
xr2_019 tap19  tap18  vss rppd w=0.5u l=49u b=0
xr2_018 tap18  tap17  vss rppd w=0.5u l=49u b=0
xr2_017 tap17  tap16  vss rppd w=0.5u l=49u b=0
xr2_016 tap16  tap15  vss rppd w=0.5u l=49u b=0
xr2_015 tap15  tap14  vss rppd w=0.5u l=49u b=0
xr2_014 tap14  tap13  vss rppd w=0.5u l=49u b=0
xr2_013 tap13  tap12  vss rppd w=0.5u l=49u b=0
xr2_012 tap12  tap11  vss rppd w=0.5u l=49u b=0
xr2_011 tap11  tap10  vss rppd w=0.5u l=49u b=0
xr2_010 tap10  tap9   vss rppd w=0.5u l=49u b=0
xr2_009 tap9   tap8   vss rppd w=0.5u l=49u b=0
xr2_008 tap8   tap7   vss rppd w=0.5u l=49u b=0
xr2_007 tap7   tap6   vss rppd w=0.5u l=49u b=0
xr2_006 tap6   tap5   vss rppd w=0.5u l=49u b=0
xr2_005 tap5   tap4   vss rppd w=0.5u l=49u b=0
xr2_004 tap4   tap3   vss rppd w=0.5u l=49u b=0
xr2_003 tap3   tap2   vss rppd w=0.5u l=49u b=0
xr2_002 tap2   tap1   vss rppd w=0.5u l=49u b=0
xr2_001 tap1   vss    vss rppd w=0.5u l=49u b=0

* ==================================================================
* trim code complements
* ==================================================================
* Thick-oxide inverters: a thin-oxide inverter leaks about 4 nA at ff and 125 C.
xinvp0 g0b  g0  vdda vdda sg13_hv_pmos w=0.6u l=0.45u
xinvn0 g0b  g0  vss  vss  sg13_hv_nmos w=0.3u l=0.45u
xinvp1 g1b  g1  vdda vdda sg13_hv_pmos w=0.6u l=0.45u
xinvn1 g1b  g1  vss  vss  sg13_hv_nmos w=0.3u l=0.45u
xinvp2 g2b  g2  vdda vdda sg13_hv_pmos w=0.6u l=0.45u
xinvn2 g2b  g2  vss  vss  sg13_hv_nmos w=0.3u l=0.45u
xinvp3 g3b  g3  vdda vdda sg13_hv_pmos w=0.6u l=0.45u
xinvn3 g3b  g3  vss  vss  sg13_hv_nmos w=0.3u l=0.45u
xinvp4 g4b  g4  vdda vdda sg13_hv_pmos w=0.6u l=0.45u
xinvn4 g4b  g4  vss  vss  sg13_hv_nmos w=0.3u l=0.45u

* ==================================================================
* tap tree, g0 at the leaves
* ==================================================================
* Thick-oxide pass devices: thin-oxide ones leak about 1 nA into the taps at
* ff and 125 C, which moved vth by 0.5 %, and their gates at vdda tunnel
* into the taps they pass.
* Near the top of the string the pass devices run at a gate overdrive of
* only a few tens of mV at ss and 1.08 V. The comparator's input charge
* current then lifts vth through the tree resistance, which depends on vdda,
* so the devices are wide.
xs0_00_0 leaf0  g0b   tap85  vss sg13_hv_nmos w=4u l=0.45u     $ tree about 0.25 Mohm at code 31, ss, 1.08 V
xs0_00_1 leaf0  g0    tap86  vss sg13_hv_nmos w=4u l=0.45u
xs0_01_0 leaf1  g0b   tap87  vss sg13_hv_nmos w=4u l=0.45u
xs0_01_1 leaf1  g0    tap88  vss sg13_hv_nmos w=4u l=0.45u
xs0_02_0 leaf2  g0b   tap89  vss sg13_hv_nmos w=4u l=0.45u
xs0_02_1 leaf2  g0    tap90  vss sg13_hv_nmos w=4u l=0.45u
xs0_03_0 leaf3  g0b   tap91  vss sg13_hv_nmos w=4u l=0.45u
xs0_03_1 leaf3  g0    tap92  vss sg13_hv_nmos w=4u l=0.45u
xs0_04_0 leaf4  g0b   tap93  vss sg13_hv_nmos w=4u l=0.45u
xs0_04_1 leaf4  g0    tap94  vss sg13_hv_nmos w=4u l=0.45u
xs0_05_0 leaf5  g0b   tap95  vss sg13_hv_nmos w=4u l=0.45u
xs0_05_1 leaf5  g0    tap96  vss sg13_hv_nmos w=4u l=0.45u
xs0_06_0 leaf6  g0b   tap97  vss sg13_hv_nmos w=4u l=0.45u
xs0_06_1 leaf6  g0    tap98  vss sg13_hv_nmos w=4u l=0.45u
xs0_07_0 leaf7  g0b   tap99  vss sg13_hv_nmos w=4u l=0.45u
xs0_07_1 leaf7  g0    tap100 vss sg13_hv_nmos w=4u l=0.45u
xs0_08_0 leaf8  g0b   tap101 vss sg13_hv_nmos w=4u l=0.45u
xs0_08_1 leaf8  g0    tap102 vss sg13_hv_nmos w=4u l=0.45u
xs0_09_0 leaf9  g0b   tap103 vss sg13_hv_nmos w=4u l=0.45u
xs0_09_1 leaf9  g0    tap104 vss sg13_hv_nmos w=4u l=0.45u
xs0_10_0 leaf10 g0b   tap105 vss sg13_hv_nmos w=4u l=0.45u
xs0_10_1 leaf10 g0    tap106 vss sg13_hv_nmos w=4u l=0.45u
xs0_11_0 leaf11 g0b   tap107 vss sg13_hv_nmos w=4u l=0.45u
xs0_11_1 leaf11 g0    tap108 vss sg13_hv_nmos w=4u l=0.45u
xs0_12_0 leaf12 g0b   tap109 vss sg13_hv_nmos w=4u l=0.45u
xs0_12_1 leaf12 g0    tap110 vss sg13_hv_nmos w=4u l=0.45u
xs0_13_0 leaf13 g0b   tap111 vss sg13_hv_nmos w=4u l=0.45u
xs0_13_1 leaf13 g0    tap112 vss sg13_hv_nmos w=4u l=0.45u
xs0_14_0 leaf14 g0b   tap113 vss sg13_hv_nmos w=4u l=0.45u
xs0_14_1 leaf14 g0    tap114 vss sg13_hv_nmos w=4u l=0.45u
xs0_15_0 leaf15 g0b   tap115 vss sg13_hv_nmos w=4u l=0.45u
xs0_15_1 leaf15 g0    vthtop vss sg13_hv_nmos w=4u l=0.45u
xs1_00_0 pair0  g1b   leaf0  vss sg13_hv_nmos w=4u l=0.45u     $ as the leaves
xs1_00_1 pair0  g1    leaf1  vss sg13_hv_nmos w=4u l=0.45u
xs1_01_0 pair1  g1b   leaf2  vss sg13_hv_nmos w=4u l=0.45u
xs1_01_1 pair1  g1    leaf3  vss sg13_hv_nmos w=4u l=0.45u
xs1_02_0 pair2  g1b   leaf4  vss sg13_hv_nmos w=4u l=0.45u
xs1_02_1 pair2  g1    leaf5  vss sg13_hv_nmos w=4u l=0.45u
xs1_03_0 pair3  g1b   leaf6  vss sg13_hv_nmos w=4u l=0.45u
xs1_03_1 pair3  g1    leaf7  vss sg13_hv_nmos w=4u l=0.45u
xs1_04_0 pair4  g1b   leaf8  vss sg13_hv_nmos w=4u l=0.45u
xs1_04_1 pair4  g1    leaf9  vss sg13_hv_nmos w=4u l=0.45u
xs1_05_0 pair5  g1b   leaf10 vss sg13_hv_nmos w=4u l=0.45u
xs1_05_1 pair5  g1    leaf11 vss sg13_hv_nmos w=4u l=0.45u
xs1_06_0 pair6  g1b   leaf12 vss sg13_hv_nmos w=4u l=0.45u
xs1_06_1 pair6  g1    leaf13 vss sg13_hv_nmos w=4u l=0.45u
xs1_07_0 pair7  g1b   leaf14 vss sg13_hv_nmos w=4u l=0.45u
xs1_07_1 pair7  g1    leaf15 vss sg13_hv_nmos w=4u l=0.45u
xs2_00_0 quad0  g2b   pair0  vss sg13_hv_nmos w=4u l=0.45u     $ as the leaves
xs2_00_1 quad0  g2    pair1  vss sg13_hv_nmos w=4u l=0.45u
xs2_01_0 quad1  g2b   pair2  vss sg13_hv_nmos w=4u l=0.45u
xs2_01_1 quad1  g2    pair3  vss sg13_hv_nmos w=4u l=0.45u
xs2_02_0 quad2  g2b   pair4  vss sg13_hv_nmos w=4u l=0.45u
xs2_02_1 quad2  g2    pair5  vss sg13_hv_nmos w=4u l=0.45u
xs2_03_0 quad3  g2b   pair6  vss sg13_hv_nmos w=4u l=0.45u
xs2_03_1 quad3  g2    pair7  vss sg13_hv_nmos w=4u l=0.45u
xs3_00_0 oct0   g3b   quad0  vss sg13_hv_nmos w=4u l=0.45u     $ as the leaves
xs3_00_1 oct0   g3    quad1  vss sg13_hv_nmos w=4u l=0.45u
xs3_01_0 oct1   g3b   quad2  vss sg13_hv_nmos w=4u l=0.45u
xs3_01_1 oct1   g3    quad3  vss sg13_hv_nmos w=4u l=0.45u
xs4_00_0 vth    g4b   oct0   vss sg13_hv_nmos w=4u l=0.45u     $ as the leaves
xs4_00_1 vth    g4    oct1   vss sg13_hv_nmos w=4u l=0.45u

* ==================================================================
* estimated wire loads
* ==================================================================
cw_r1top   r1top   vss 1.5f
cw_r1_12   r1_12   vss 2f
cw_r1_11   r1_11   vss 2f
cw_r1_10   r1_10   vss 2f
cw_r1_9    r1_9    vss 2f
cw_r1_8    r1_8    vss 2f
cw_r1_7    r1_7    vss 2f
cw_r1_6    r1_6    vss 2f
cw_r1_5    r1_5    vss 2f
cw_r1_4    r1_4    vss 2f
cw_r1_3    r1_3    vss 2f
cw_r1_2    r1_2    vss 2f
cw_r1_1    r1_1    vss 2f
cw_vthtop  vthtop  vss 2f
cw_tap115  tap115  vss 2.5f
cw_tap114  tap114  vss 2.5f
cw_tap113  tap113  vss 2.5f
cw_tap112  tap112  vss 2.5f
cw_tap111  tap111  vss 2.5f
cw_tap110  tap110  vss 2.5f
cw_tap109  tap109  vss 2.5f
cw_tap108  tap108  vss 2.5f
cw_tap107  tap107  vss 2.5f
cw_tap106  tap106  vss 2.5f
cw_tap105  tap105  vss 2.5f
cw_tap104  tap104  vss 2.5f
cw_tap103  tap103  vss 2.5f
cw_tap102  tap102  vss 2.5f
cw_tap101  tap101  vss 2.5f
cw_tap100  tap100  vss 2.5f
cw_tap99   tap99   vss 2.5f
cw_tap98   tap98   vss 2.5f
cw_tap97   tap97   vss 2.5f
cw_tap96   tap96   vss 2.5f
cw_tap95   tap95   vss 2.5f
cw_tap94   tap94   vss 2.5f
cw_tap93   tap93   vss 2.5f
cw_tap92   tap92   vss 2.5f
cw_tap91   tap91   vss 2.5f
cw_tap90   tap90   vss 2.5f
cw_tap89   tap89   vss 2.5f
cw_tap88   tap88   vss 2.5f
cw_tap87   tap87   vss 2.5f
cw_tap86   tap86   vss 2.5f
cw_tap85   tap85   vss 2.5f
cw_tap84   tap84   vss 2f
cw_tap83   tap83   vss 2f
cw_tap82   tap82   vss 2f
cw_tap81   tap81   vss 2f
cw_tap80   tap80   vss 2f
cw_tap79   tap79   vss 2f
cw_tap78   tap78   vss 2f
cw_tap77   tap77   vss 2f
cw_tap76   tap76   vss 2f
cw_tap75   tap75   vss 2f
cw_tap74   tap74   vss 2f
cw_tap73   tap73   vss 2f
cw_tap72   tap72   vss 2f
cw_tap71   tap71   vss 2f
cw_tap70   tap70   vss 2f
cw_tap69   tap69   vss 2f
cw_tap68   tap68   vss 2f
cw_tap67   tap67   vss 2f
cw_tap66   tap66   vss 2f
cw_tap65   tap65   vss 2f
cw_tap64   tap64   vss 2f
cw_tap63   tap63   vss 2f
cw_tap62   tap62   vss 2f
cw_tap61   tap61   vss 2f
cw_tap60   tap60   vss 2f
cw_tap59   tap59   vss 2f
cw_tap58   tap58   vss 2f
cw_tap57   tap57   vss 2f
cw_tap56   tap56   vss 2f
cw_tap55   tap55   vss 2f
cw_tap54   tap54   vss 2f
cw_tap53   tap53   vss 2f
cw_tap52   tap52   vss 2f
cw_tap51   tap51   vss 2f
cw_tap50   tap50   vss 2f
cw_tap49   tap49   vss 2f
cw_tap48   tap48   vss 2f
cw_tap47   tap47   vss 2f
cw_tap46   tap46   vss 2f
cw_tap45   tap45   vss 2f
cw_tap44   tap44   vss 2f
cw_tap43   tap43   vss 2f
cw_tap42   tap42   vss 2f
cw_tap41   tap41   vss 2f
cw_tap40   tap40   vss 2f
cw_tap39   tap39   vss 2f
cw_tap38   tap38   vss 2f
cw_tap37   tap37   vss 2f
cw_tap36   tap36   vss 2f
cw_tap35   tap35   vss 2f
cw_tap34   tap34   vss 2f
cw_tap33   tap33   vss 2f
cw_tap32   tap32   vss 2f
cw_tap31   tap31   vss 2f
cw_tap30   tap30   vss 2f
cw_tap29   tap29   vss 2f
cw_tap28   tap28   vss 2f
cw_tap27   tap27   vss 2f
cw_tap26   tap26   vss 2f
cw_tap25   tap25   vss 2f
cw_tap24   tap24   vss 2f
cw_tap23   tap23   vss 2f
cw_tap22   tap22   vss 2f
cw_tap21   tap21   vss 2f
cw_tap20   tap20   vss 2f
cw_tap19   tap19   vss 2f
cw_tap18   tap18   vss 2f
cw_tap17   tap17   vss 2f
cw_tap16   tap16   vss 2f
cw_tap15   tap15   vss 2f
cw_tap14   tap14   vss 2f
cw_tap13   tap13   vss 2f
cw_tap12   tap12   vss 2f
cw_tap11   tap11   vss 2f
cw_tap10   tap10   vss 2f
cw_tap9    tap9    vss 2f
cw_tap8    tap8    vss 2f
cw_tap7    tap7    vss 2f
cw_tap6    tap6    vss 2f
cw_tap5    tap5    vss 2f
cw_tap4    tap4    vss 2f
cw_tap3    tap3    vss 2f
cw_tap2    tap2    vss 2f
cw_tap1    tap1    vss 2f
cw_g0b     g0b     vss 10f
cw_g0      g0      vss 10f
cw_g1b     g1b     vss 6f
cw_g1      g1      vss 6f
cw_g2b     g2b     vss 4f
cw_g2      g2      vss 4f
cw_g3b     g3b     vss 3f
cw_g3      g3      vss 3f
cw_g4b     g4b     vss 2.5f
cw_g4      g4      vss 2.5f
cw_leaf0   leaf0   vss 2.5f
cw_leaf1   leaf1   vss 2.5f
cw_leaf2   leaf2   vss 2.5f
cw_leaf3   leaf3   vss 2.5f
cw_leaf4   leaf4   vss 2.5f
cw_leaf5   leaf5   vss 2.5f
cw_leaf6   leaf6   vss 2.5f
cw_leaf7   leaf7   vss 2.5f
cw_leaf8   leaf8   vss 2.5f
cw_leaf9   leaf9   vss 2.5f
cw_leaf10  leaf10  vss 2.5f
cw_leaf11  leaf11  vss 2.5f
cw_leaf12  leaf12  vss 2.5f
cw_leaf13  leaf13  vss 2.5f
cw_leaf14  leaf14  vss 2.5f
cw_leaf15  leaf15  vss 2.5f
cw_pair0   pair0   vss 2.5f
cw_pair1   pair1   vss 2.5f
cw_pair2   pair2   vss 2.5f
cw_pair3   pair3   vss 2.5f
cw_pair4   pair4   vss 2.5f
cw_pair5   pair5   vss 2.5f
cw_pair6   pair6   vss 2.5f
cw_pair7   pair7   vss 2.5f
cw_quad0   quad0   vss 2.5f
cw_quad1   quad1   vss 2.5f
cw_quad2   quad2   vss 2.5f
cw_quad3   quad3   vss 2.5f
cw_oct0    oct0    vss 2.5f
cw_oct1    oct1    vss 2.5f
cw_vth     vth     vss 2f

.ends rstring
