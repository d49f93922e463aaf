# PTAT core design notes

## 1 Design

The PTAT core produces vptat as the sum of two weak-inversion cells, following "A Low-Voltage and Low-Power Temperature Sensor Circuit with Digital Interface" (Sakamoto, Tanno, Tamura, Toyama), sections 2.1 and 2.2. Each cell is a pair of sg13_lv_nmos devices with a common gate and their bulks on vss. The upper device has its source lifted, so the body effect of the upper device cancels most of the slope factor and the cell voltage is close to VT·ln(K). Cell 1 (xm1, xm2) sits on vss and produces n1. Cell 2 (xm7, xm8) sits on n1 and produces vptat. Both cells use K = 21.5 (W ratio) times 3.9 (current ratio).

The loop current is set by the rppd resistor xr1 on n1, so the block is a self-biased beta multiplier. All currents come from one self-cascoded PMOS mirror of 20 nA units. The master branch is the xm2 branch.

The thin-oxide NMOS of this kit has a very low threshold (Vgs near 0 V at 30 nA/sq at ff, 125 °C) and a large drain-induced barrier lowering (about 1 % of current per 10 mV of Vds in weak inversion). Two measures follow from this.

- Every sensing device has an NMOS cascode. The cascodes of a pair are scaled like the pair and share one gate, so their sources differ by the same VT·ln(K) and the two devices of a pair have equal Vds. The cascode gates come from thick-oxide diodes (xmy on vss, xmy2 on n1), so the sensing drains sit 0.20 to 0.27 V above their sources at every corner.
- The reference devices xm1 and xm7 are not plain diodes, because their Vgs falls to about 0.06 V at ff, 125 °C. Each gate is driven from the cascode drain through a PMOS diode (xpd1, xpd2) into a thin-oxide diode (xms1, xms2) that returns to the cell source.

On this kit a stacked pair does not give VT·ln(K) exactly. Its output is (k/q)·ln(K)·(T + Tx), with Tx about 23 K at tt (20 K at ss, 24 K at ff) for every geometry and current density tried, so each cell carries an offset of about 9 mV. The level-shift diodes xms1 and xms2 cancel most of it. They take a share of the reference branch current that falls as the gate voltage falls with temperature, so the current ratio of each cell is lower at cold and higher when hot. Most of the correction sits in cell 2 (xms2 W/L 1.6/2.5), because a large xms1 slows the start-up.

The xm2 branch drain feeds the mirror diode through two cascodes (xmc2, xmc3), so the vdda movement of the mirror gate does not reach xm2. vptat is the source of xm8. Its current is forced by the mirror, and the long device xm9 closes a flipped-voltage-follower loop that sinks whatever vptat needs, including the current of the xmz bias diode. The output is therefore low impedance and the op-amp gate load does not disturb it.

## 2 Operating figures

The figures below come from benches/ptat_core.sp and benches/startup.sp at each corner.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| vptat (mV) | 237.69 | 181.14 | 322.86 |
| vptat/T_K (mV/K) | 0.7972 | 0.7769 | 0.8109 |
| supply current (µA) | 0.448 | 0.317 | 0.659 |
| vptat change, 1.08 to 1.32 V (%) | 0.021 | 0.039 | 0.040 |
| error against proportionality at -40 °C (%) | +0.29 | -0.41 | +0.62 |
| error against proportionality at 125 °C (%) | +0.24 | +0.59 | +0.56 |
| sleep current (nA) | 0.0001 | 0.000002 | 0.28 |
| vptat in sleep (mV) | 0.0001 | 0.0000 | 0.0003 |
| settling from en (µs) | 4.29 | 4.64 | 3.36 |
| settling after supply ramp (µs) | 0 | 0 | 0 |

The proportionality error is measured by benches/ptat_core.sp with the process and supply of each corner, at -40, 25 and 125 °C, against a line through 0 K and the 25 °C point.

At tt the output follows temperature as listed below (benches/ptat_core.sp).

| Temperature (°C) | vptat (mV) | vptat/T_K (mV/K) |
|---|---|---|
| -40 | 186.42 | 0.7996 |
| 25 | 237.69 | 0.7972 |
| 125 | 318.16 | 0.7991 |

## 3 Start-up and sleep

In sleep the supply switch xsw (thick oxide) is open, the cascode bias nodes, both cell gates and vptat are clamped to vss by thick-oxide NMOS devices, and sk is held at vdda. At wake, sk drives xsu, which pulls the mirror gate down. Once the cascode bias diode carries current, xskd discharges sk and the start-up path carries no further current. During a slow supply ramp with en tied to vdda, the coupling capacitor xskc lifts sk with the supply and the core follows the ramp.

## 4 Known limitations

- The curvature correction depends on the threshold of the level-shift diodes, so it is exact only at tt. The error against proportionality reaches -0.41 % and +0.59 % with ss devices and +0.62 % with ff devices, against ±0.3 % at tt. The first cut had +0.97 % and +0.77 % at -40 °C with ss and ff devices.
- Settling from en at ss_cold is 4.64 µs against the 5 µs limit. The loop rings once after the start-up kick, and the ringing grows with the size of xms1.
- The xm8 and xm2 arrays are large (107.5 µm and 53.75 µm of width at L = 1 µm), and xr1 is about 870 µm of 0.5 µm rppd.

## 5 Design failures met

**Core did not start.** The first start-up device injected current into the xm1 drain, but the cascode gates had no current either, so the cell stayed off. The start-up device now pulls the mirror gate, which feeds every branch at once.

**Sleep current of 100 nA at ff_hot.** A pull-up held the mirror gate at vdda in sleep, and current leaked through xmc3, xmc2 and xm2, all thin-oxide NMOS at Vgs = 0. The pull-up was removed. A thin-oxide supply switch also leaked about 35 nA and was replaced by a thick-oxide one.

**Cascodes in triode at ff_hot.** With short level-shift devices the xm7 and xm8 cascodes had only 50 mV across them at ff, 125 °C. The level-shift PMOS was lengthened, the xm9 follower was made weaker, and cell 2 got its own cascode bias diode on n1.

**Gain 7 % high.** With K = 97.5 the first cut gave 252 mV at 25 °C, because the body effect does not fully cancel the slope factor. The W ratio was cut from 25 to 19.

**Supply leakage into the mirror gate at ff_hot.** A thin-oxide pull-up leaked a few nA into the master node and moved vptat by 15 mV between 1.08 and 1.32 V. All devices that stay off in active mode are now thick oxide.

**Curvature of +1.0 % at -40 °C.** The first cut was 1.0 % above proportional at -40 °C and 0.44 % below at 125 °C. Moderate inversion of xm1 was suspected, but halving the inversion level of every cell device made the error larger (+1.32 %), and doubling the length changed little. A stacked pair with K = 74 and fixed currents showed the cause: its output is (k/q)·ln(K)·(T + 23 K), an offset, not a curvature. The level-shift diodes already lowered the current ratio at cold by 3 %. They were widened from 0.3 µm to 0.95 µm, K was raised from 19 × 3.9 to 21.5 × 3.9 to restore 237 mV, and the error became +0.23 % and +0.25 % at tt.

**Supply sensitivity of 0.072 % at ss_cold.** The larger level-shift current raised the Vsg of the 0.15/10 µm PMOS level shifters, and the mirror outputs at dc1 and dc7 came within 0.13 V of vdda at 1.08 V. The level shifters are now W/L 0.3/5.

**Start-up of 4.91 µs at ss_cold.** With the whole correction split evenly, the loop rang longer after the start-up kick. A source follower instead of the PMOS level shift removed the branch current loss but made the curvature worse (+1.53 %), and a shorter xm9 starved the xm8 cascode at ff, 125 °C. Moving most of the correction into cell 2 (xms1 W/L 0.45/5, xms2 W/L 1.6/2.5) gave 4.64 µs with +0.29 % and +0.24 % at tt.

