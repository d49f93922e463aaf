# recip

## 1 Design

The reciprocal block forms Ib = Iref²/Ia with a four-transistor weak-inversion translinear loop of sg13_lv_pmos devices in the alternating arrangement, each with its bulk tied to its own source. The diodes A (on ia) and B (on ib_rcp2) sit on the rail top. C and D share the source node mid, which is fed by xf. The gate of xf is ib_rcp1, the drain node of C, so the loop drives mid until C carries exactly the rcp1 sink. Around the loop Vsg(A) − Vsg(C) + Vsg(D) − Vsg(B) = 0, so (Ia/4)·Ib = Iref², with both sinks at Iref = 100 nA. Ib is 35 to 44 nA at 125 °C, four times the current of the previous loop, and the ramp capacitor of itc is four times larger to match.

All four devices run at one current density at 125 °C (A is 2.4 times the width of B and C, D 0.4 times), with L = 4 µm. The drain junction of each device then leaks one share of its channel current, 0.5 to 1.1 % at 125 °C, and the leaks of A and B, and of C and D, cancel to second order in the spread of Ia. That share is set by W/I alone, so the current level and the widths set it, and L only sets the inversion coefficient (about 0.05 at 125 °C). A shorter L lowers the coefficient and the curvature it brings at −40 °C, but costs matching area.

C drains through the diode xcc, and D through the cascode xcas, both gated from ib_rcp1 and sized to one density, so C and D see the same Vsd (0.13 to 0.21 V). The thick-oxide cascode xhv (gate at vss) keeps the drain of xcas near 0.5 V, which holds the gate-drain voltage, and with it the gate tunnelling current of xcas, low.

With A and C at one density, mid sits at the level of top, so the feeder xf takes its headroom from the drop of a 400 kΩ rppd under top (0.10 to 0.14 V). xf has its own switch straight from vdda.

The loop gates ia and ib_rcp2 carry 0.87 pF and 0.15 pF of cap_cmim to vss, 0.75 and 0.3 of their gate load. Without them the gates follow top and mid up at wake-up, land above their final level, and are then discharged by the sinks alone. With the caps they land below it and the diodes charge them up. The Ia/4 sink only comes in once the op-amp has brought the driver gate down, and reaches 90 % of its current 1.5 to 3.2 µs after enable. Until then A keeps charging ia. The cap on ia is sized so that ia has not yet climbed far above its final level when the sink arrives at ss and −40 °C (section 6).

## 2 Ports

The ports are listed below.

| Port | Direction | Function |
|---|---|---|
| vdda, vss | supply | 1.08 to 1.32 V |
| en, enb | input | enable and its complement (only enb is used) |
| ia | input | Ia/4 sink from vi_mirror, sits at 0.63 to 1.07 V |
| ib_rcp1 | input | Iref = 100 nA sink from bias, sits at 0.51 to 0.96 V |
| ib_rcp2 | input | Iref = 100 nA sink from bias, sits at 0.62 to 1.07 V |
| ib | output | Ib sourced into vramp (0 to 0.3 V) |

## 3 Power-down

With en = 0 the thick-oxide switches open the supplies of top and of xf, and thick-oxide clamps park ia, ib_rcp2, top, mid and topf on ib_rcp1, which the bias block holds at its unit source level (0.13 to 0.16 V). No loop device then has a drain-source voltage, so nothing leaks from the pins. In sleep, ib is only held off by the open supply, so the ramp node must be held by the reset switch of itc (with vramp at 0.15 V the output takes 7.2 nA back at ff_hot).

## 4 Results

All figures in this section come from benches/recip.sp (ideal sinks with 1 GΩ across each, ib held at 0.15 V), run with `signoff sim signoff/bertemp.toml recip --corner tt,ss_cold,ff_hot --samples 0` on the circuits of this release. The product error uses the currents as delivered, shunts included. The figure with the shunts removed (block alone) is the supply term of the block itself. The trimmed residual is taken at the corner's process with ideal sinks, removing a line through 25 and 105 °C. The settling time is read after a 1-2-1 average of adjacent points, because trapezoidal integration makes the current of the ideal ramp-node source alternate from step to step.

The figures of the current design are listed below.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Ib (nA) | 53.08 | 66.68 | 40.22 |
| product error, delivered currents (%) | −4.41 | −5.73 | −3.75 |
| settling to 0.5 % from en (µs) | 1.70 | 2.65 | 2.26 |
| Ib change over vramp 0 to 0.3 V (%) | −0.0005 | −0.0004 | −0.0078 |
| Ib change 1.08 to 1.32 V, block alone (%) | 0.0064 | 0.0012 | 0.058 |
| Ib change 1.08 to 1.32 V, with 1 GΩ shunts (%) | 0.35 | 0.30 | 0.43 |
| supply current (nA) | 440 | 407 | 462 |
| sleep current (nA) | 0.011 | 0.010 | 0.47 |
| trimmed residual at −40 °C (°C) | 1.79 | 1.81 | 1.70 |
| trimmed residual at 125 °C (°C) | −0.02 | 0.15 | −0.81 |

The product error is a fixed gain at each corner (the moderate inversion of the loop), which the gain trim takes out. The previous loop (A, C W/L 120/5 µm, B, D W/L 25/5 µm, 50 nA sinks, 3.97 pF ramp) gave the figures below on the same bench.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| product error, delivered currents (%) | 0.60 | 1.35 | −0.35 |
| settling to 0.5 % from en (µs) | 6.30 | 5.32 | 7.15 |
| trimmed residual at −40 °C (°C) | 0.80 | 0.85 | 0.64 |
| trimmed residual at 125 °C (°C) | 0.55 | 0.79 | −0.91 |

The block bench drives ia with an ideal PTAT current, so it cannot show what the loop does when Ia moves with the R1 corner. The residual at −40 °C is larger than before because all four devices now share one inversion coefficient, so its curvature no longer partly cancels between the pairs. The sequencer's bow correction (bertemp/bow.py) takes out the common curvature below 25 °C.

## 5 Leakage at 125 °C

The loop sits in the whole analog section in benches/recip_situ.sp, with the ramp node held at 0.125 V and ammeters on the ports. It prints the loop factor (Ia/4)·Ib/(ib_rcp1·ib_rcp2), the bias factor and their departures from a line through 25 and 105 °C, and the drain junction leak of each loop device as a share of its channel current. The table below compares the previous loop (run on commit d2f76ff) with the current one, from `signoff sim signoff/bertemp.toml recip_situ --corner tt,ss_cold,ff_hot --samples 0`.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Ia/4 at 125 °C (nA) | 244 | 217 | 275 |
| previous loop, leak of A, B, C, D at 125 °C (%) | 0.93, 0.95, 5.29, 4.94 | 1.20, 1.11, 5.30, 4.29 | 0.68, 0.75, 5.03, 5.65 |
| previous loop, loop factor departure at −40 / 125 °C (%) | +0.09 / −0.08 | −0.10 / −0.53 | +0.50 / +1.09 |
| current loop, leak of A, B, C, D at 125 °C (%) | 0.74, 0.75, 0.89, 0.93 | 0.96, 0.88, 0.88, 0.79 | 0.54, 0.59, 0.87, 1.11 |
| current loop, loop factor departure at −40 / 125 °C (%) | −0.88 / −0.01 | −1.13 / −0.12 | −0.50 / +0.59 |

A leak moves Ib by leak(A) − leak(B) − leak(C) + leak(D). In the previous loop C ran at a fifth of the density of A, so C and D leaked about 5 % each, and their leaks cancelled only at the Ia of the block bench. In situ Ia moves by ±12 % with the R1 corner, which left −0.92 % at ss_cold and +0.55 % at ff_hot at 125 °C. In the current loop every share is under 1.2 %, and the sum is +0.03, −0.02 and +0.18 % at tt, ss_cold and ff_hot. What remains at ff_hot (+0.4 %) comes from the diodes. A and B sit at 0.11 V Vsd there, where exp(−Vds/VT) is 3 to 4 %, and the density of A is 13 % above that of B, so the two terms part by about 0.5 %.

The leaks into other nodes at ff_hot (recip bench, pA, positive into the node) are 1457 into ia, 603 into ib_rcp2, 291 into ib_rcp1, −2069 into top, −1399 into mid, 670 into cdr, −806 into out, 1249 into hs and 5 into ib. Only leaks that change the current of a loop device bend the transfer, and those of xcc, xcas and xhv pass to the output or the sink unchanged. The well-to-substrate junctions are not in the kit's MOS models. The wells of xcas (out) and xhv (hs) are in the output path and are four times wider than before, for four times the current.

## 6 Design failures

**Junction leakage at 125 °C.** The first cut used L = 1 µm and C, D twice the size of A, B. Its residual was 1.4 °C at −40 °C and 2.0 °C at 125 °C. C and D were made equal to A and B, and L was halved.

**Drain-voltage mismatch.** With C draining straight into ib_rcp1, C sat at 0.44 V Vsd and D at 0.23 V, and channel-length modulation left a −0.57 % offset that drifted with temperature. The level shift xcc removed it.

**Supply drop of a triode switch.** A narrow hv switch was first used to give top its drop. Its on-resistance follows vdda, which moved Ib by 0.15 %. The drop now comes from an rppd after a wide switch.

**Gate tunnelling of the output cascode.** At ff_hot the gate current of the thin-oxide cascode moved Ib by 0.19 % between 1.08 and 1.32 V. The thick-oxide second cascode xhv and a narrower xcas brought this to 0.07 %.

**Headroom of the feeder.** Shrinking C and D below A and B put mid within 9 mV of top at −40 °C, so xf went into triode. With L = 7 µm and the 50 kΩ drop the loop also lost regulation at ss_cold (ib_rcp1 at 0.32 V, Ib 48 nA). The drop is now 100 kΩ.

**Diode Vds at ff_hot.** The −3.3 °C residual at 125 °C, ff, was first put down to junction leakage. Section 5 gives the cause and the fix.

**Unequal leak fractions.** B and D were tried at 0.33 of the width of A and C instead of 0.21, for more matching area. The leak fraction of D then exceeded that of C, and the residual at 125 °C went to −5.8 °C at tt and −9.4 °C at ff_hot.

**Equal-density loop.** Sizing all four devices to one current density at 65 °C cancels the inversion-coefficient error to first order, but it puts mid level with top, so xf has no headroom. A 600 kΩ drop under top restored it at tt and ff_hot, but left a −8 % product error and no regulation at ss_cold. That loop then kept A = C and B = D, until the sinks went to 100 nA (below).

**Wake-up of the large gates.** With the present sizes and no gate caps, ia and ib_rcp2 rose with top and mid and were then discharged by the sinks, so Ib settled in 11 to 16 µs. The gate caps bring this to 5 to 7 µs. What remains is a slow ringing of the xf loop (period about 2.5 µs). A cap on ib_rcp1, alone or with a series rppd, made it slower.

**ia above its final level at ss_cold.** With 0.34 pF on ia, A pulled ia up to about top − 0.15 V by 0.9 µs after enable at ss and −40 °C, while the Ia/4 sink only started 3.3 µs after enable. The sink then needed 3 µs to bring ia down, C stayed off, and ib_rcp1 was starved to 0.03 V until 6 µs after enable. When ib_rcp1 rose, the drain of the bias unit behind it lifted the bias gate line by 20 mV, which the reference takes about 3 µs to undo, and the charging current read −1.1 % in the span ending 11.5 µs after enable (15.47 µs to 0.5 %). The cap on ia was raised to 0.87 pF. A larger cap lets ia land lower, but slows the loop's own settling once the sink is there, and the table below gives the charging current's error at ss_cold, −40 °C, in the two spans ending 7.5 and 9.5 µs after enable, with the bias block and op-amp of this release. The figures come from the wakeup_settle deck with the loop nodes saved, run by `build/dev/wake13/h/run.sh VARIANT` at the corner's process and supply, in the folders build/dev/wake13/h/o1c20, o1c22, o1c24 and o1.

| Cap on ia | 7.5 µs span (%) | 9.5 µs span (%) | settle_us |
|---|---|---|---|
| 0.60 pF (20 µm) | −2.25 | −0.65 | 11.47 |
| 0.73 pF (22 µm) | −0.73 | −0.24 | 9.47 |
| 0.87 pF (24 µm, in use) | +0.27 | −0.06 | 7.47 |
| 1.09 pF (27 µm) | +1.59 | +0.14 | 9.47 |

With 0.87 pF, ia peaks 86 mV above its final level instead of 215 mV, and ib_rcp1 falls at most 0.37 V below its own (bench wake_nodes of signoff/bertemp.toml, `signoff sim build/dev/wake13.toml wake_nodes --corner tt,ss_cold,ff_hot --samples 0 -j 2 --out build/dev/wake13/nodes1`, figures ia_peak_mv and rcp1_low_mv). The best size depends on when the op-amp brings in the sink, so a faster or slower op-amp start moves it. With the driver gate parked lower in sleep (doc/notes/opamp.md, section 6) the same sweep gave its smallest error at 22 to 24 µm as well.

**Leak balance that held only on the block bench.** The previous loop balanced 5 % drain leaks of C and D by their widths, at the Ia of the block bench. In the whole section Ia moves with the R1 corner, and the model's fit gave the translinear factor a hot-end term of −0.99 % at ss_cold and +1.94 % at ff_hot, which put 2.6 °C and −4.4 °C into the trimmed error at 125 °C (doc/accuracy.md). The sinks went to 100 nA, the four devices to one density, and the ramp capacitor up by four.

**Long devices at one density.** At L = 20 µm the inversion coefficient rose to 0.5 and the loop factor departed by −2.6 % at −40 °C. At L = 5 µm, with the feeder still in triode, it was −1.5 %, and the current loop at L = 4 µm gives −0.9 %. A and B at L = 16 µm with C and D at 1.2 µm gave +2.2 % at −40 °C and +2.9 % at 125 °C, ff, because C and D lost their drain headroom.

**Feeder in triode.** With A and C at one density mid sits at top, and the 100 kΩ drop left xf in triode, ib_rcp1 at 0.15 V and the bias sink out of regulation at ss_cold (−10.8 % at −40 °C). The 400 kΩ drop and xf at W/L 1/6 hold ib_rcp1 at 0.51 V or more.

**Settling figure.** The bench read the last point of the transient, which alternates by ±1 % from step to step under trapezoidal integration. The settling time came out as the end of the run. Adjacent points are now averaged before the search.

## 7 Open issues

The loop product sigma over mismatch samples has not been run on the current loop. Its gate areas (384, 160, 160 and 64 µm²) give an estimate of 1.3 % against 1.06 % before. The diode term at ff_hot (+0.4 % at 125 °C) is the largest hot-end share left in the loop. The well-to-substrate junctions of the loop wells are not in the kit's MOS models, so they are not in these figures.
