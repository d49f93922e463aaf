# PTAT core design notes

## 1 Design

The PTAT core produces vptat as the sum of two weak-inversion cells, following "A Low-Voltage and Low-Power Temperature Sensor Circuit with Digital Interface" (Sakamoto, Tanno, Tamura, Toyama), sections 2.1 and 2.2. Each cell is a pair of sg13_lv_nmos devices with a common gate and their bulks on vss. The upper device has its source lifted, so the body effect of the upper device cancels most of the slope factor and the cell voltage is close to VT·ln(K). Cell 1 (xm1, xm2) sits on vss and produces n1. Cell 2 (xm7, xm8) sits on n1 and produces vptat. Both cells use K = 19 (W ratio) times 3.9 (current ratio).

The loop current is set by the rppd resistor xr1 on n1, so the block is a self-biased beta multiplier. All currents come from one self-cascoded PMOS mirror of 20 nA units. The master branch is the xm2 branch.

The thin-oxide NMOS of this kit has a very low threshold (Vgs near 0 V at 30 nA/sq at ff, 125 °C) and a large drain-induced barrier lowering (about 1 % of current per 10 mV of Vds in weak inversion). Two measures follow from this.

- Every sensing device has an NMOS cascode. The cascodes of a pair are scaled like the pair and share one gate, so their sources differ by the same VT·ln(K) and the two devices of a pair have equal Vds. The cascode gates come from thick-oxide diodes (xmy on vss, xmy2 on n1), so the sensing drains sit 0.20 to 0.27 V above their sources at every corner.
- The reference devices xm1 and xm7 are not plain diodes, because their Vgs falls to about 0.06 V at ff, 125 °C. Each gate is driven from the cascode drain through a PMOS diode (xpd1, xpd2) carrying about 4 nA, which is 2.5 % of the branch.

The xm2 branch drain feeds the mirror diode through two cascodes (xmc2, xmc3), so the vdda movement of the mirror gate does not reach xm2. vptat is the source of xm8. Its current is forced by the mirror, and the long device xm9 closes a flipped-voltage-follower loop that sinks whatever vptat needs, including the current of the xmz bias diode. The output is therefore low impedance and the op-amp gate load does not disturb it.

## 2 Operating figures

The figures below come from benches/ptat_core.sp and benches/startup.sp at each corner.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| vptat (mV) | 236.68 | 185.14 | 316.86 |
| vptat/T_K (mV/K) | 0.7938 | 0.7941 | 0.7958 |
| supply current (µA) | 0.438 | 0.313 | 0.641 |
| vptat change, 1.08 to 1.32 V (%) | 0.024 | 0.042 | 0.043 |
| sleep current (nA) | 0.0001 | 0.000002 | 0.28 |
| vptat in sleep (mV) | 0.0001 | 0.0000 | 0.0003 |
| settling from en (µs) | 3.72 | 4.37 | 3.47 |
| settling after supply ramp (µs) | 0 | 0 | 0 |

At tt the output follows temperature as listed below (benches/ptat_core.sp with --at temp).

| Temperature (°C) | vptat (mV) | vptat/T_K (mV/K) |
|---|---|---|
| -40 | 186.97 | 0.8019 |
| 25 | 236.68 | 0.7938 |
| 125 | 314.68 | 0.7904 |

The end-point slope is 0.774 mV/K with an intercept of +6.5 mV at 0 K. Against exact proportionality through the 25 °C point, vptat is 1.0 % high at -40 °C and 0.44 % low at 125 °C. A parabola through the three points, trimmed at 25 and 105 °C, leaves 1.1 K at -40 °C and 0.24 K at 125 °C.

The measured cell voltage is 1.07 times VT·ln(K), so n/n' is not 1 on this kit. K was reduced from 97.5 to 74.1 to bring vptat to 237 mV.

## 3 Start-up and sleep

In sleep the supply switch xsw (thick oxide) is open, the cascode bias nodes, both cell gates and vptat are clamped to vss by thick-oxide NMOS devices, and sk is held at vdda. At wake, sk drives xsu, which pulls the mirror gate down. Once the cascode bias diode carries current, xskd discharges sk and the start-up path carries no further current. During a slow supply ramp with en tied to vdda, the coupling capacitor xskc lifts sk with the supply and the core follows the ramp.

## 4 Known limitations

- The curvature in section 2 is larger than the 0.6 K allowed for all curvature terms. The cause is the inversion level of xm1 (about 0.08 at tt), which was chosen so that its gate stays above vss at ff, 125 °C. A lower current density in xm1 needs a different way to hold its gate positive, for example lifting cell 1 by a fixed PTAT offset.
- The supply sensitivity at ss_cold and ff_hot (0.042 %) is slightly above the 0.04 % target.
- The xm8 and xm2 arrays are large (95 µm and 47.5 µm of width at L = 1 µm), and xr1 is about 870 µm of 0.5 µm rppd.
- Settling from en at ss_cold (4.37 µs) leaves little margin to the 5 µs limit.

## 5 Design failures met

**Core did not start.** The first start-up device injected current into the xm1 drain, but the cascode gates had no current either, so the cell stayed off. The start-up device now pulls the mirror gate, which feeds every branch at once.

**Sleep current of 100 nA at ff_hot.** A pull-up held the mirror gate at vdda in sleep, and current leaked through xmc3, xmc2 and xm2, all thin-oxide NMOS at Vgs = 0. The pull-up was removed. A thin-oxide supply switch also leaked about 35 nA and was replaced by a thick-oxide one.

**Cascodes in triode at ff_hot.** With short level-shift devices the xm7 and xm8 cascodes had only 50 mV across them at ff, 125 °C. The level-shift PMOS was lengthened, the xm9 follower was made weaker, and cell 2 got its own cascode bias diode on n1.

**Gain 7 % high.** With K = 97.5 the first cut gave 252 mV at 25 °C, because the body effect does not fully cancel the slope factor. The W ratio was cut from 25 to 19.

**Supply leakage into the mirror gate at ff_hot.** A thin-oxide pull-up leaked a few nA into the master node and moved vptat by 15 mV between 1.08 and 1.32 V. All devices that stay off in active mode are now thick oxide.
