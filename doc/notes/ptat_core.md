# PTAT core design notes

## 1 Design

The PTAT core produces vptat as the sum of two weak-inversion cells, following "A Low-Voltage and Low-Power Temperature Sensor Circuit with Digital Interface" (Sakamoto, Tanno, Tamura, Toyama), sections 2.1 and 2.2. Each cell is a pair of sg13_lv_nmos devices with a common gate and their bulks on vss. The upper device has its source lifted, so the body effect of the upper device cancels most of the slope factor and the cell voltage is close to VT·ln(K). Cell 1 (xm1, xm2) sits on vss and produces n1. Cell 2 (xm7, xm8) sits on n1 and produces vptat. Both cells use K = 21.5 (W ratio) times 3.9 (current ratio).

The loop current is set by the rppd resistor xr1 on n1, so the block is a self-biased beta multiplier. All currents come from one self-cascoded PMOS mirror of 20 nA units. The master branch is the xm2 branch.

The thin-oxide NMOS of this kit has a very low threshold (Vgs near 0 V at 30 nA/sq at ff, 125 °C) and a large drain-induced barrier lowering (about 1 % of current per 10 mV of Vds in weak inversion). Two measures follow from this.

- Every sensing device has an NMOS cascode. The cascodes of a pair are scaled like the pair and share one gate, so their sources differ by the same VT·ln(K) and the two devices of a pair have equal Vds. The cascode gates come from thick-oxide diodes (xmy on vss, xmy2 on n1), so the sensing drains sit 0.20 to 0.27 V above their sources at every corner. The cascodes are drawn in fingers of 0.3 µm and the diodes are half as wide as before, so the threshold gap is kept while the drain and bias nodes carry half the gate and junction capacitance.
- The reference devices xm1 and xm7 are not plain diodes, because their Vgs falls to about 0.06 V at ff, 125 °C. Each gate is driven from the cascode drain through a PMOS diode (xpd1, xpd2) into a thin-oxide diode (xms1, xms2) that returns to the cell source.

On this kit a stacked pair does not give VT·ln(K) exactly. Its output is (k/q)·ln(K)·(T + Tx), with Tx about 23 K at tt (20 K at ss, 24 K at ff) for every geometry and current density tried, so each cell carries an offset of about 9 mV. The level-shift diodes xms1 and xms2 cancel most of it. They take a share of the reference branch current that falls as the gate voltage falls with temperature, so the current ratio of each cell is lower at cold and higher when hot. Most of the correction sits in cell 2 (xms2 W/L 1.6/2.5), because a large xms1 slows the start-up.

The xm2 branch drain feeds the mirror diode through two cascodes (xmc2, xmc3), so the vdda movement of the mirror gate does not reach xm2. vptat is the source of xm8. Its current is forced by the mirror, and the long device xm9 closes a flipped-voltage-follower loop that sinks whatever vptat needs, including the current of the xmz bias diode. The output is therefore low impedance and the op-amp gate load does not disturb it. A 0.23 pF MIM capacitor xcf from vptat to the xm9 gate (dc8) passes an output step to the sink at once. Without it the sink only reacts once the 2-unit dc8 branch has recharged dc8 and d8, which set the settling after wake.

## 2 Operating figures

The figures below come from benches/ptat_core.sp and benches/startup.sp on the drawn and extracted core (`signoff sim signoff/bertemp.toml ptat_core --corner tt,ss_cold,ff_hot --samples 0 -j 2 --out build/dev/ptat13/core_r2` and `signoff sim signoff/ptat.toml startup` with the same options into build/dev/ptat13/startup_r2).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| vptat (mV) | 239.13 | 182.16 | 324.09 |
| vptat/T_K (mV/K) | 0.8020 | 0.7813 | 0.8140 |
| supply current (µA) | 0.653 | 0.463 | 0.959 |
| vptat change, 1.08 to 1.32 V (%) | 0.026 | 0.057 | 0.026 |
| error against proportionality at -40 °C (%) | +0.29 | -0.42 | +0.61 |
| error against proportionality at 125 °C (%) | +0.19 | +0.64 | +0.31 |
| sleep current (nA) | 0.015 | 0.013 | 0.29 |
| vptat in sleep (mV) | 0.0000 | 0.0000 | 0.0003 |
| settling from en (µs) | 2.96 | 2.92 | 3.58 |
| settling after supply ramp (µs) | 0 | 0 | 0 |

The proportionality error is measured by benches/ptat_core.sp with the process and supply of each corner, at -40, 25 and 125 °C, against a line through 0 K and the 25 °C point.

Before the start-up rework (section 6) the same benches gave the figures below (build/dev/ptat13/core_before and build/dev/ptat13/startup_base). vptat moved by under 0.04 % and the supply current by under 0.5 nA, and the sleep figures did not change.

| Figure before the rework | tt | ss_cold | ff_hot |
|---|---|---|---|
| vptat change, 1.08 to 1.32 V (%) | 0.029 | 0.058 | 0.034 |
| error against proportionality at -40 °C (%) | +0.28 | -0.40 | +0.61 |
| error against proportionality at 125 °C (%) | +0.22 | +0.63 | +0.33 |
| settling from en (µs) | 4.37 | 4.67 | 3.89 |

The drawn core also settles within 4 µs away from the corner temperature and supply. A deck that repeated the enable step of benches/startup.sp with a 40 µs record (final value read at 40 µs instead of 140 µs) and wrote the loop nodes gave the figures below. It has since been folded into benches/startup.sp, which now writes the same nodes to startup_nodes.txt (`signoff sim build/dev/ptat13.toml ptat_wake_nodes --corner tt,ss_cold,ff_hot --samples 0 -j 2 --at temp=-40,125 --out build/dev/ptat13/wake_r2_temps`, and `--at vdd=1.08,1.32` into build/dev/ptat13/wake_r2_vdd).

| Settling from en (µs) | tt | ss_cold | ff_hot |
|---|---|---|---|
| at -40 °C | 3.38 | 2.92 | 3.03 |
| at 125 °C | 3.73 | 3.21 | 3.58 |
| at 1.08 V | 2.64 | 2.92 | 3.27 |
| at 1.32 V | 2.97 | 3.54 | 3.58 |

At tt the output follows temperature as listed below (build/dev/ptat13/core_r2).

| Temperature (°C) | vptat (mV) | vptat/T_K (mV/K) |
|---|---|---|
| -40 | 187.53 | 0.8043 |
| 25 | 239.13 | 0.8020 |
| 125 | 319.94 | 0.8036 |

## 3 Hot-end departure and junction leakage

benches/ptat_situ.sp holds the core in the analog section with the ramp node at mid-ramp, sweeps temperature over the process and supply of each corner, and gives the departure of vptat from a line through 25 and 105 °C. It splits the departure into three parts: the mirror part (VT times the log of the branch current ratios), the level-shift part (the share of the reference branches that xms1 and xms2 take) and the stacked-pair part (the rest). It also reads the drain and source junction currents of every sensing, cascode and mirror device from the PSP outputs ijd and ijs. The probes need the schematic core. The figures below come from `signoff sim signoff/bertemp.toml ptat_situ --corner tt,ss_cold,ff_hot --schematic --samples 0 -j 2`, run with the bench added to a copy of the configuration (build/dev/ptat_work/situ_3). The figures of this section were taken with the earlier cascodes of 0.625 µm fingers and a 43-finger xmc3, and have not been repeated. The NMOS cascodes now have about half their former junction area, and the mirror cascode drains, which carry most of the leakage, are unchanged.

| Departure (mV) at -40 / 125 °C | tt | ss_cold | ff_hot |
|---|---|---|---|
| vptat | +0.66 / +0.49 | +0.37 / +0.27 | +1.25 / +0.94 |
| mirror part | +0.07 / +0.13 | +0.05 / +0.10 | +0.13 / +0.20 |
| level-shift part | -0.22 / +0.11 | -0.37 / -0.04 | +0.16 / +0.38 |
| stacked-pair part | +0.81 / +0.25 | +0.69 / +0.20 | +0.96 / +0.35 |
| every junction, at 125 °C | 0.10 | 0.06 | 0.15 |
| mirror cascode drains alone, at 125 °C | 0.07 | 0.03 | 0.11 |

The junction figures are first-order. Each cell moves by VT times the fraction of current that the junctions add to its reference branch less the fraction they add to its wide branch. As a cross-check, the departure of the standalone extracted core (the netlist of `signoff extract signoff/ptat.toml ptat_core`, swept in ngspice in build/dev/ptat_work/dev) fell by 0.12, 0.07 and 0.16 mV at 125 °C with the junction model switched off in a copy of the kit's model cards (swjuncap = 0).

The junction current of each device at 125 °C is listed below, in percent of its channel current (same run). The NMOS junctions take current from their nodes, and the PMOS junctions add current to their nodes from the mirror well.

| Device | Node | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| xm2 drain | d2 | 0.014 | 0.014 | 0.014 |
| xmc2 drain, source | dc2, d2 | 0.014, 0.008 | 0.014, 0.008 | 0.014, 0.008 |
| xmc3 drain, source | pg, dc2 | 0.016, 0.014 | 0.014, 0.014 | 0.018, 0.014 |
| xm8 drain | d8 | 0.039 | 0.039 | 0.038 |
| xmc8 drain, source | dc8, d8 | 0.029, 0.022 | 0.031, 0.022 | 0.027, 0.021 |
| xm1, xmc1, xm7, xmc7, xm9 | | under 0.001 | under 0.001 | under 0.001 |
| xpam, xpbm, xpcm, xpdm drains | | 0.028 | 0.029 | 0.027 |
| xpac drain | pg | 0.17 | 0.20 | 0.15 |
| xpbc drain | dc1 | 0.40 | 0.29 | 0.51 |
| xpcc drain | dc7 | 0.29 | 0.17 | 0.41 |
| xpdc drain | dc8 | 0.23 | 0.15 | 0.31 |

The wide NMOS devices lose under 0.04 % of their current, worth about 0.03 mV at 125 °C. The mirror cascode drains leak more, because the kit's gate-edge junction current rises steeply with reverse bias, and the four drains sit at different depths below vsw. At ff, 125 °C these are 0.25 V (pg), 0.56 V (dc8), 0.75 V (dc7) and 0.95 V (dc1), so the reference branches gain more current than the wide branches. The main mirror devices leak equally per unit and cancel.

The hot-end term of the real-number model (ptat_leak, 1.04, 1.14 and 2.85 mV at 125 °C with k of 28, 45 and 34.5 K) is not a measure of leakage. The model's fit (bertemp.model.leaky_quadratic) of that cross-check gives 1.04, 1.12 and 2.85 mV with the kit's junctions and 1.11, 1.37 and 3.23 mV with every junction switched off. Its exponential takes up the hot-end curvature of the level-shift and stacked-pair parts, which a quadratic cannot follow.

## 4 Start-up and sleep

In sleep the supply switch xsw (thick oxide) is open, the cascode bias nodes, both cell gates and vptat are clamped to vss by thick-oxide NMOS devices, and sk is held at vdda. At wake, sk drives xsu, which pulls the mirror gate down. Once the xmz bias diode carries current, ytop turns on xskd, which discharges sk, and the start-up path carries no further current. ytop is used because it settles 0.2 V above ycas at ss_cold (0.87 V against 0.61 V), where ycas barely turned on the thick-oxide xskd and kept the kick on for up to 0.7 µs. During a slow supply ramp with en tied to vdda, the coupling capacitor xskc lifts sk with the supply and the core follows the ramp.

## 5 Known limitations

- The curvature correction depends on the threshold of the level-shift diodes, so it is exact only at tt. The error against proportionality reaches -0.40 % and +0.63 % with ss devices and +0.61 % with ff devices, against ±0.3 % at tt (section 2). The first cut had +0.97 % and +0.77 % at -40 °C with ss and ff devices.
- Settling from en is 3.58 µs at ff_hot against the 5 µs limit and the 4 µs design target. The kick still drives the loop to about twice its final current, and the output then undershoots once before it settles. The ringing grows with the size of xms1.
- The xm8 and xm2 arrays are large (107.5 µm and 53.75 µm of width at L = 1 µm), and xr1 is about 870 µm of 0.5 µm rppd.
- Junction leakage moves vptat by 0.06 to 0.15 mV at 125 °C against the 25 to 105 °C line (section 3). Most of it comes from the drains of the mirror cascodes.

## 6 Design failures met

**Core did not start.** The first start-up device injected current into the xm1 drain, but the cascode gates had no current either, so the cell stayed off. The start-up device now pulls the mirror gate, which feeds every branch at once.

**Sleep current of 100 nA at ff_hot.** A pull-up held the mirror gate at vdda in sleep, and current leaked through xmc3, xmc2 and xm2, all thin-oxide NMOS at Vgs = 0. The pull-up was removed. A thin-oxide supply switch also leaked about 35 nA and was replaced by a thick-oxide one.

**Cascodes in triode at ff_hot.** With short level-shift devices the xm7 and xm8 cascodes had only 50 mV across them at ff, 125 °C. The level-shift PMOS was lengthened, the xm9 follower was made weaker, and cell 2 got its own cascode bias diode on n1.

**Gain 7 % high.** With K = 97.5 the first cut gave 252 mV at 25 °C, because the body effect does not fully cancel the slope factor. The W ratio was cut from 25 to 19.

**Supply leakage into the mirror gate at ff_hot.** A thin-oxide pull-up leaked a few nA into the master node and moved vptat by 15 mV between 1.08 and 1.32 V. All devices that stay off in active mode are now thick oxide.

**Curvature of +1.0 % at -40 °C.** The first cut was 1.0 % above proportional at -40 °C and 0.44 % below at 125 °C. Moderate inversion of xm1 was suspected, but halving the inversion level of every cell device made the error larger (+1.32 %), and doubling the length changed little. A stacked pair with K = 74 and fixed currents showed the cause: its output is (k/q)·ln(K)·(T + 23 K), an offset, not a curvature. The level-shift diodes already lowered the current ratio at cold by 3 %. They were widened from 0.3 µm to 0.95 µm, K was raised from 19 × 3.9 to 21.5 × 3.9 to restore 237 mV, and the error became +0.23 % and +0.25 % at tt.

**Supply sensitivity of 0.072 % at ss_cold.** The larger level-shift current raised the Vsg of the 0.15/10 µm PMOS level shifters, and the mirror outputs at dc1 and dc7 came within 0.13 V of vdda at 1.08 V. The level shifters are now W/L 0.3/5.

**Start-up of 4.91 µs at ss_cold.** With the whole correction split evenly, the loop rang longer after the start-up kick. A source follower instead of the PMOS level shift removed the branch current loss but made the curvature worse (+1.53 %), and a shorter xm9 starved the xm8 cascode at ff, 125 °C. Moving most of the correction into cell 2 (xms1 W/L 0.45/5, xms2 W/L 1.6/2.5) gave 4.64 µs with +0.29 % and +0.24 % at tt.

**Hot-end term taken for junction leakage.** The model fit gave vptat a hot-end term of 1.0 to 2.9 mV at 125 °C, and the junctions of the wide sensing devices xm2 and xm8 and their cascodes were suspected. The in-situ bench (section 3) showed that those devices lose under 0.04 % of their current at 125 °C and move vptat by about 0.03 mV, and that every junction of the core moves it by 0.06 to 0.15 mV, mostly through the drains of the mirror cascodes. Switching the junction model off left the fitted term in place. The departure at 125 °C is curvature of the level-shift and stacked-pair parts. Mirror cascodes of half the width (W/L 2 at L = 0.5 µm, or W/L 1 at L = 1 µm) cut the junction share by 30 to 40 % in schematic runs of benches/ptat_core.sp and the swjuncap cross-check (build/dev/ptat_work/dev), but raised the vptat change between 1.08 and 1.32 V at ss_cold from 0.056 % to 0.10 to 0.12 %. The core was left as it is.

**Start-up of 4.4 to 4.7 µs against a 4 µs target.** The kick pulled the mirror gate 0.33 to 0.55 V below its final value before xskd could end it, so the core drew 13 to 21 times its final supply current. xm2 was then cut off while n1 stayed high, pg recovered only through its own diode, and the output undershot once when the master branch had to discharge d2 and dc2 again. The runs named in this and the next paragraphs were made with ngspice on copies of the extracted deck of `signoff sim build/dev/ptat13.toml ptat_wake_nodes --corner tt,ss_cold,ff_hot --samples 0 -j 2 --out build/dev/ptat13/wake_base`, with the change made in the netlist, each in build/dev/ptat13/dev/NAME, and give the settling from en at tt, ss_cold and ff_hot. Adding 100 fF to single nodes (dev/c_NODE) showed that dc2 (10.4, 11.0 and 8.7 µs), d2 and dc7 mattered most, and dc1, g1 and n1 hardly at all. The fix has four parts: xmc3 cut to 4 fingers, so that dc2 is light, xskd driven from ytop, so that the kick ends sooner at ss_cold, the cascodes drawn in 0.3 µm fingers with half-width bias diodes, and xcf from vptat to dc8. The drawn core now settles in 2.96, 2.92 and 3.58 µs (section 2).

**Capacitive kick in place of xsu.** A capacitor from pg to enb gave a kick of fixed charge (dev/k4_100, 3.79, 3.02 and 3.10 µs). With 50 fF and the narrower cascodes the core took 23.5 µs to start at ss_cold (dev/v2k_50), and with 200 fF tt rose to 4.26 µs (dev/k4_200). The drop that pg needs is 0.22 V at ss_cold, 0.12 V at tt and almost none at ff_hot, while a coupled step grows with vdd, and the supply ramp has no enb edge at all. xsu was kept, and its release was moved to ytop.

**Weaker kick.** xsu at l = 4 µm and 10 µm gave 4.35, 4.72, 3.82 µs and 4.41, 5.07, 3.74 µs (dev/weakkick, dev/k2). The release waited for ycas, so a weaker kick lasted longer and still drove pg 0.2 V below its final value. Even an ideal kick of 60 ns, with xmc3 cut and xcf fitted, gave 2.96, 4.85 and 3.78 µs (dev/ideal_L1_60), because the loop overshoots by itself once started and the 2-unit dc8 branch then sets the tail. A wider xskd (w = 4 µm) gave 4.33, 4.63 and 3.84 µs (dev/k1), because ycas itself lagged.

**Compensation of the sink to vss.** 200 fF from dc8 to vss, with xmc3 cut, damped the loop after a small step on pg (settling to 10 % of the peak in 1.74, 1.88 and 1.63 µs against 2.26, 2.45 and 2.08 µs, dev/imp_x3_dc8_200 and dev/imp_xmc3_4), but the wake took 4.61, 4.90 and 4.90 µs, because the 2-unit dc8 branch had to charge the capacitor. The capacitor was moved between dc8 and vptat, where it also carries an output overshoot to the sink gate.

**Precharge of dc8 at wake.** A thick-oxide follower from vdda into dc8, gated by sk, changed nothing (dev/sf_m0, 3.99, 4.25 and 3.64 µs against 3.99, 4.25 and 3.64 µs without it in dev/kt_x3), because the strong kick already charges dc8 within 0.2 µs. It was not kept.

**Shorter loop resistor.** xr1 at l = 50 µm instead of 60 µm gave 2.86, 3.24 and 3.31 µs (dev/r50_m200), but the supply current rose by 0.13 µA at tt and 0.19 µA at ff_hot, the vptat change from 1.08 to 1.32 V reached 0.071 % at ss_cold and the error at 125 °C reached +0.88 % at ss_cold (dev/dc_r50, with the changes of the first paragraph, on the deck of build/dev/ptat13/core_before). xr1 was left at 60 µm.

**Error at ff_hot, 1.32 V and 125 °C rose from 1.5 to 2.0 °C after the start-up rework.** The clean-clone `.ci/run` of commit d4836a9, the first whole-chain error run on the core of commit 7b3d00d, read code 502 for a ramp of 101.86 µs at that point, -2.0 °C. The error row still holds (2.5 °C), and the stretch row error_tight (1.5 °C) is missed. The same run gave a sample sigma of 1.93 gain codes over the 20 model samples at tt, against 1.38 on the earlier core (doc/accuracy.md, section 5). The cause is not yet found: no block or in-situ bench has been run on the reworked core at ff_hot, and no fix has been made. Both are listed in `signoff/pending`.
