# recip

## 1 Design

The reciprocal block forms Ib = Iref²/Ia with a four-transistor weak-inversion translinear loop of sg13_lv_pmos devices in the alternating arrangement, each with its bulk tied to its own source. The diodes A (on ia) and B (on ib_rcp2) sit on the rail top. C and D share the source node mid, which is fed by xf. The gate of xf is ib_rcp1, the drain node of C, so the loop drives mid until C carries exactly the rcp1 sink. Around the loop Vsg(A) − Vsg(C) + Vsg(D) − Vsg(B) = 0, so (Ia/4)·Ib = (Iref/2)², which gives Ib = Iref²/Ia without further scaling.

The loop area is set by matching. Every loop device copies its threshold mismatch into the product one for one (about 3 % per millivolt), so A and C carry 600 µm² of gate each and B and D 125 µm², all with L = 5 µm. The length is raised rather than the width, because the drain junction leakage at 125 °C grows with W. A and C are 4.8 times the width of B and D, the ratio of their currents at 125 °C, so the leakage fraction of C equals that of D and the one of A equals that of B, and the leaks cancel around the loop. At 125 °C, ff, A and B run at an inversion coefficient of about 0.05, which puts their diode Vsd at 0.11 V instead of 0.06 V.

C drains through the diode xcc, and D through the cascode xcas, both gated from ib_rcp1, so C and D see nearly the same Vsd (0.16 to 0.20 V). Their junction leaks cancel only at equal Vsd, and so does their channel-length modulation. The thick-oxide cascode xhv (gate at vss) keeps the drain of xcas near 0.5 V, which holds the gate-drain voltage, and with it the gate tunnelling current of xcas, low.

A and B take their supply through a 100 kΩ rppd (20 to 30 mV). Mid is only nVT·ln(Ia/2Iref) below top, 24 mV at −40 °C, and the extra drop gives xf headroom there. xf has its own switch straight from vdda.

The loop gates ia and ib_rcp2 carry 1.2 pF and 0.3 pF of cap_cmim to vss. Without them the gates follow top and mid up at wake-up, land above their final level, and are then discharged by the 50 to 240 nA sinks alone (16 µs at tt). With the caps they land below it and the diodes charge them up.

## 2 Ports

The ports are listed below.

| Port | Direction | Function |
|---|---|---|
| vdda, vss | supply | 1.08 to 1.32 V |
| en, enb | input | enable and its complement (only enb is used) |
| ia | input | Ia/4 sink from vi_mirror, sits at 0.70 to 1.18 V |
| ib_rcp1 | input | Iref/2 = 50 nA sink from bias, sits at 0.55 to 1.00 V |
| ib_rcp2 | input | Iref/2 = 50 nA sink from bias, sits at 0.69 to 1.18 V |
| ib | output | Ib sourced into vramp (0 to 0.3 V) |

## 3 Power-down

With en = 0 the thick-oxide switches open the supplies of top and of xf, and thick-oxide clamps pull ia, ib_rcp1 and ib_rcp2 to vss. In sleep, ib is only held off by the open supply, so the ramp node must be held by the reset switch of itc (with vramp at 0.15 V the output takes 2.2 nA back at ff_hot).

## 4 Results

All figures come from benches/recip.sp (ideal sinks with 1 GΩ across each, ib held at 0.15 V), run with `signoff sim` at each corner. The product error uses the currents as delivered, shunts included. The figure with the shunts removed (block alone) is the supply term of the block itself. The trimmed residual is taken at the corner's process with ideal sinks, removing a line through 25 and 105 °C. The settling time is read after a 1-2-1 average of adjacent points, because trapezoidal integration makes the current of the ideal ramp-node source alternate from step to step.

The figures of the current design are listed below.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Ib (nA) | 14.21 | 18.15 | 10.65 |
| product error, delivered currents (%) | 0.60 | 1.35 | −0.35 |
| settling to 0.5 % from en (µs) | 6.30 | 5.32 | 7.15 |
| Ib change over vramp 0 to 0.3 V (%) | −0.0025 | −0.0017 | −0.012 |
| Ib change 1.08 to 1.32 V, block alone (%) | 0.006 | 0.004 | 0.073 |
| Ib change 1.08 to 1.32 V, with 1 GΩ shunts (%) | 0.83 | 0.80 | 0.89 |
| supply current (nA) | 336 | 250 | 357 |
| sleep current (nA) | 0.011 | 0.010 | 0.47 |
| trimmed residual at −40 °C (°C) | 0.80 | 0.85 | 0.64 |
| trimmed residual at 125 °C (°C) | 0.55 | 0.79 | −0.91 |

The previous loop (A, C W/L 60/0.5 µm, B, D W/L 12.5/0.5 µm, 50 kΩ drop, no gate caps) gave the figures below on the same bench.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| product error, delivered currents (%) | −0.37 | −0.22 | −0.45 |
| settling to 0.5 % from en (µs) | 0.80 | 1.47 | 0.82 |
| trimmed residual at −40 °C (°C) | 0.16 | 0.13 | 0.44 |
| trimmed residual at 125 °C (°C) | −0.50 | 0.09 | −3.30 |

The loop product Ib·(Ia/4)/(ib_rcp1·ib_rcp2) over 30 mismatch samples at tt (figure loop_product, configuration build/dev/recip_mm.toml) has a sigma of 1.06 % of its mean, against 5.01 % for the previous loop.

## 5 Leakage at 125 °C

The bench prints the device currents other than the channel currents into each node from the operating point at the corner temperature. The table below gives them at ff_hot (125 °C, 1.32 V) for the current and the previous loop, against the signal current of the node. A positive figure flows into the node.

| Node | Signal (nA) | Leakage, current (pA) | Leakage, previous (pA) | Source |
|---|---|---|---|---|
| ia | 243 (A) | +1804 | +531 | drain junction of A, gates of A and C |
| ib_rcp2 | 50 (B) | +373 | +107 | drain junction of B, gates of B and D |
| ib_rcp1 | 50 (sink) | +146 | +146 | drain junction of xcc, gates of xf, xcc and xcas |
| top | 294 (A + B) | −2229 | −693 | well junctions of A and B, supplied by the rppd |
| mid | 59 (C + D) | −3064 | −1582 | well junctions of C and D, supplied by xf |
| cdr | 50 (C) | +2435 | +1198 | drain junction of C |
| out | 10.1 (D) | +169 | −73 | drain junction of D, less the one of xcas |
| hs | 10.1 | +348 | +347 | drain junction of xcas |
| ib | 10.1 | +1.5 | +1.5 | drain junction of xhv |

Only leaks that change the current of a loop device bend the transfer. The ia and ib_rcp2 leaks take 0.74 % from A and 0.73 % from B (0.23 % each before), and cancel. The drain junction of C takes 5.35 % from C and the one of D adds 5.04 % to Ib (2.73 % and 2.58 % before), which leaves −0.31 % (−0.15 % before) at 125 °C. The leaks into top, mid, cdr and hs are supplied by the rppd, by xf and by the output branch itself, and move no loop current. The leakage on the ramp node is given in itc.md.

The −3.3 °C of the previous loop at ff_hot did not come from leakage. Its diodes A and B sat at only 63 mV Vsd, where the exp(−Vds/VT) term of each is 16 %. The two terms cancel only at 125 °C, where A and B run at equal density, and they part by about 1 % at 105 °C. With each diode gate driven 0.25 V above its drain by a behavioural source (a diagnostic run on the previous netlist), the residual at 125 °C fell to −0.79 °C. The longer devices of the current loop raise the diode Vsd to 0.11 V instead, which gives −0.91 °C.

## 6 Design failures

**Junction leakage at 125 °C.** The first cut used L = 1 µm and C, D twice the size of A, B. Its residual was 1.4 °C at −40 °C and 2.0 °C at 125 °C. C and D were made equal to A and B, and L was halved.

**Drain-voltage mismatch.** With C draining straight into ib_rcp1, C sat at 0.44 V Vsd and D at 0.23 V, and channel-length modulation left a −0.57 % offset that drifted with temperature. The level shift xcc removed it.

**Supply drop of a triode switch.** A narrow hv switch was first used to give top its drop. Its on-resistance follows vdda, which moved Ib by 0.15 %. The drop now comes from an rppd after a wide switch.

**Gate tunnelling of the output cascode.** At ff_hot the gate current of the thin-oxide cascode moved Ib by 0.19 % between 1.08 and 1.32 V. The thick-oxide second cascode xhv and a narrower xcas brought this to 0.07 %.

**Headroom of the feeder.** Shrinking C and D below A and B put mid within 9 mV of top at −40 °C, so xf went into triode. With L = 7 µm and the 50 kΩ drop the loop also lost regulation at ss_cold (ib_rcp1 at 0.32 V, Ib 48 nA). The drop is now 100 kΩ.

**Diode Vds at ff_hot.** The −3.3 °C residual at 125 °C, ff, was first put down to junction leakage. Section 5 gives the cause and the fix.

**Unequal leak fractions.** B and D were tried at 0.33 of the width of A and C instead of 0.21, for more matching area. The leak fraction of D then exceeded that of C, and the residual at 125 °C went to −5.8 °C at tt and −9.4 °C at ff_hot.

**Equal-density loop.** Sizing all four devices to one current density at 65 °C cancels the inversion-coefficient error to first order, but it puts mid level with top, so xf has no headroom. A 600 kΩ drop under top restored it at tt and ff_hot, but left a −8 % product error and no regulation at ss_cold. The loop stays with A = C and B = D.

**Wake-up of the large gates.** With the present sizes and no gate caps, ia and ib_rcp2 rose with top and mid and were then discharged by the sinks, so Ib settled in 11 to 16 µs. The gate caps bring this to 5 to 7 µs. What remains is a slow ringing of the xf loop (period about 2.5 µs). A cap on ib_rcp1, alone or with a series rppd, made it slower.

**Settling figure.** The bench read the last point of the transient, which alternates by ±1 % from step to step under trapezoidal integration. The settling time came out as the end of the run. Adjacent points are now averaged before the search.

## 7 Open issues

The loop product sigma is 1.06 % over 30 samples at tt, just above the 1 % target. The next step is longer devices, which needs the xf ringing damped first, because wake-up already takes 5 to 7 µs against 0.8 to 1.5 µs before. The inversion coefficient of about 0.05 adds curvature at −40 °C (0.64 to 0.85 °C, against 0.13 to 0.44 °C before). The C and D leaks leave −0.31 % at 125 °C, ff. The block-alone supply term at ff_hot (0.073 %) is above the 0.02 % target. The well-to-substrate junctions of the loop wells are not in the kit's MOS models, so they are not in these figures. The wells of C, D, A and B are on mid and top, which are supplied by xf and the rppd, but the wells of xcas (out) and xhv (hs) are in the output path.
