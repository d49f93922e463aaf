# recip

## 1 Design

The reciprocal block forms Ib = Iref²/Ia with a four-transistor weak-inversion translinear loop of sg13_lv_pmos devices in the alternating arrangement, each with its bulk tied to its own source. The diodes A (on ia) and B (on ib_rcp2) sit on the rail top. C and D share the source node mid, which is fed by xf. The gate of xf is ib_rcp1, the drain node of C, so the loop drives mid until C carries exactly the rcp1 sink. Around the loop Vsg(A) − Vsg(C) + Vsg(D) − Vsg(B) = 0, so (Ia/4)·Ib = (Iref/2)², which gives Ib = Iref²/Ia without further scaling.

C has the size of A and D the size of B. A and B are sized 4.8 : 1 with equal finger widths, the ratio of their currents at 125 °C, so their diode Vsd stay equal where they drop to about 0.1 V (0.06 V at ff_hot) and the exp(−Vds/VT) terms cancel. Every loop device is at IC ≤ 0.01 at its largest current (A: W/L 120 at 0.24 µA).

C drains through the diode xcc, and D through the cascode xcas, both gated from ib_rcp1, so C and D see nearly the same Vsd (0.16 to 0.20 V). This matters twice. Their drain junctions leak about 3 % of their currents at 125 °C, and the leaks cancel only at equal Vsd, and their channel-length modulation also cancels only then. The thick-oxide cascode xhv (gate at vss) keeps the drain of xcas near 0.5 V, which holds the gate-drain voltage, and with it the gate tunnelling current of xcas, low.

A and B take their supply through a 50 kΩ rppd (11 to 15 mV). Mid is only nVT·ln(Ia/2Iref) below top, 24 mV at -40 °C, and the extra drop gives xf headroom there. xf has its own switch straight from vdda.

## 2 Ports

The ports are listed below.

| Port | Direction | Function |
|---|---|---|
| vdda, vss | supply | 1.08 to 1.32 V |
| en, enb | input | enable and its complement (only enb is used) |
| ia | input | Ia/4 sink from vi_mirror, sits at 0.72 to 1.24 V |
| ib_rcp1 | input | Iref/2 = 50 nA sink from bias, sits at 0.53 to 1.00 V |
| ib_rcp2 | input | Iref/2 = 50 nA sink from bias, sits at 0.71 to 1.24 V |
| ib | output | Ib sourced into vramp (0 to 0.3 V) |

## 3 Power-down

With en = 0 the thick-oxide switches open the supplies of top and of xf, and thick-oxide clamps pull ia, ib_rcp1 and ib_rcp2 to vss. The parked gates make the diodes pull up hard at wake-up, so the block settles in about 1 µs. In sleep, ib is only held off by the open supply, so the ramp node must be held by the reset switch of itc (with vramp at 0.15 V the output takes 2.4 nA back at ff_hot).

## 4 Results

All figures come from benches/recip.sp (ideal sinks with 1 GΩ across each, ib held at 0.15 V). The product error uses the currents as delivered, shunts included. The figure with the shunts removed (block alone) is the supply term of the block itself, because the 1 GΩ shunts alone move the delivered currents by 0.5 % across the supply range. The trimmed residual is taken at the corner's process with ideal sinks, removing a line through 25 and 105 °C.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Ib (nA) | 14.08 | 17.88 | 10.65 |
| product error, delivered currents (%) | −0.36 | −0.21 | −0.44 |
| settling to 0.5 % from en (µs) | 0.80 | 1.49 | 0.80 |
| Ib change over vramp 0 to 0.3 V (%) | 0.0003 | −0.0002 | −0.008 |
| Ib change 1.08 to 1.32 V, block alone (%) | 0.006 | 0.003 | 0.071 |
| Ib change 1.08 to 1.32 V, with 1 GΩ shunts (%) | 0.82 | 0.79 | 0.83 |
| supply current (nA) | 299 | 262 | 357 |
| sleep current (nA) | 0.0002 | 0.000002 | 0.45 |
| trimmed residual at -40 °C (°C) | 0.17 | 0.14 | 0.45 |
| trimmed residual at 125 °C (°C) | −0.50 | 0.09 | −3.3 |

## 5 Design failures

**Junction leakage at 125 °C.** The first cut used L = 1 µm and C, D twice the size of A, B. Its residual was 1.4 °C at -40 °C and 2.0 °C at 125 °C. The drain junctions of the wide devices leaked up to 8 % of the loop currents at 125 °C, and the loop cancels these leaks only when they are the same fraction on both sides. C and D were made equal to A and B, L was halved (the same W/L at half the width) and xcc was added to give C and D the same Vsd.

**Drain-voltage mismatch.** With C draining straight into ib_rcp1, C sat at 0.44 V Vsd and D at 0.23 V, and channel-length modulation left a −0.57 % offset that drifted with temperature. The level shift xcc removed it.

**Supply drop of a triode switch.** A narrow hv switch was first used to give top its drop. Its on-resistance follows vdda, which moved Ib by 0.15 % between 1.08 and 1.32 V. The drop now comes from an rppd after a wide switch.

**Gate tunnelling of the output cascode.** At ff_hot the gate current of the thin-oxide cascode changed by 10 pA between 1.08 and 1.32 V (0.19 % of Ib), because its gate-drain voltage followed vdda. The thick-oxide second cascode xhv and a narrower xcas brought this to 0.07 %.

**Headroom of the feeder.** Shrinking C and D below A and B (to cut leakage) put mid within 9 mV of top at -40 °C, so xf went into triode and ib_rcp1 fell to 0.23 V, below the sink's compliance. C and D stay at the size of A and B.

## 6 Open issues

The block-alone supply term at ff_hot (0.071 %) is above the 0.02 % target. The remainder is gate tunnelling in the thin-oxide devices of the loop. The trimmed residual at 125 °C is −0.5 °C at tt and −3.3 °C with ff devices, set by the balance of junction leakage between C and D. A smaller W/L on C and D would cut it further, but costs headroom of xf at -40 °C.
