# Bias block design notes

## 1 Design

Every current is set by a degenerated unit: an sg13_lv_nmos of W/L 6/12 µm over 1.5 MΩ of rppd (2,885 µm at 0.5 µm width). At 100 nA the resistor drops about 0.15 V, which is several times the 33 mV of n·VT, so the copy error of a unit is its threshold mismatch divided by about 0.18 V instead of by n·VT. Every output uses one unit, and the reference four units as two strings of two in parallel. All devices therefore have the same shape and current density, and the reference, with four times the area of a 100 nA copy, adds little to the spread of each output.

The iref pin is the gate of the follower xmf, which drives the unit gate line g from its own 115 nA supplied by vdda and sunk by xuf, a unit 1.15 times wider. The pin current flows through the reference diode xcr, the twin of xmf, into the reference drain dr. The pin thus sits at g plus one Vgs of xmf (0.39 to 0.77 V), and the gate line, with about 3 pF of unit gates, is driven by the follower and not by the 0.55 µS of the degenerated reference alone.

Each output unit drain dk is held at dr by a regulated cascode. The amplifier xak is a PMOS common-source stage with its source on the shared line y and its gate on dk, and it drives the cascode gate gk against an NMOS load. The replica xar has its gate on dr and sets the load current through the diode xnr, so every output drain settles at dr whatever the amplifier threshold, and the output units see the same drain voltage as the reference units. The line y is fed from vdda through 1.5 MΩ.

In sleep the reference keeps its operating point on the pin current alone. xcr is cut off by its series switch, the drain of xmf is moved from vdda to the pin, so xmf becomes the reference diode, and xsg ties g to dr. The units then carry the pin current at the gate voltage they have when enabled, and in the whole section the pin sits within 2 mV of its active level in sleep (−1.9 mV at ss_cold, +0.8 mV at tt and +1.7 mV at ff_hot, figure pin_sleep_mv of benches/wake_nodes.sp, run as `signoff sim build/dev/wake13.toml wake_nodes --corner tt,ss_cold,ff_hot --samples 0 -j 2 --out build/dev/wake13/nodes1`). Each output is cut by its cascode gate clamp xkk and by the switch xwk at the foot of its resistor, and xhk holds the unit source at the level of the reference source sr1, so the unit keeps its gate-source voltage through sleep. The loads of ib_vth, ib_rcp1 and ib_rcp2 keep their gates low in sleep, so for those three outputs xp4 to xp6 short the cascode, and each pin settles at the unit source level (0.13 to 0.16 V) with no current in unit or cascode.

The output units give up their channel charge when they start to conduct, which lifts the gate line by about 25 mV at wake-up. The 30 fF capacitor xqk from enb to g takes a similar charge back on the falling enb. Both charges scale with vdda and with the channel charge, so the compensation holds over the corners. The two charges must also arrive together. The follower pulls g up with a large current but down only with the 115 nA of xuf, so a rise of g outlasts a fall, and every millivolt·microsecond that g spends off its level is integrated on the pin, which then recovers with the time constant of section 4 (about 3 µs). The units start to conduct when their amplifiers raise the cascode gates, and the amplifiers need y. In sleep xky holds y at vss, and at wake-up the 0.2 pF capacitor xqy from en lifts y by about 0.4 V, so the cascode gates rise within 0.1 µs of the enable edge instead of after y has charged through 1.5 MΩ.

At 125 °C every output follows g at about 0.5 % per millivolt (1.9 MΩ of unit and resistor at 100 nA), and the translinear loop squares it in the charging current. In the whole section g is within 1.9 mV of its final level 2 µs after enable and within 0.12 mV 10 µs after enable at every corner (figures g_2us_mv and g_10us_mv of the wake_nodes run above).

## 2 Ports

The ports are listed below.

| Port | Direction | Function |
|---|---|---|
| vdda, vss | supply | 1.08 to 1.32 V |
| en, enb | input | enable and its complement |
| iref | input | 100 nA reference current, biased in sleep |
| ib_opamp, ib_vi, ib_comp, ib_vth | output | 100 nA sinks |
| ib_rcp1, ib_rcp2 | output | 100 nA sinks for the translinear loop |

## 3 Operating figures

The figures below come from benches/bias.sp without mismatch, with every output at 0.7 V unless noted (`signoff sim signoff/bertemp.toml bias --corner tt,ss_cold,ff_hot --samples 0`, on the circuits of this release). The output and supply steps are applied to a block that is enabled from its operating point, and settling is judged on 100 ns averages of all six outputs.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| 100 nA outputs (nA) | 99.97 | 100.04 | 100.29 |
| 100 nA output at 0.4 V (nA) | 99.86 | 99.83 | 99.98 |
| 100 nA output change, 0.4 to 0.9 V (%) | 0.0087 | 0.18 | 0.079 |
| 100 nA output change, vdda 1.08 to 1.32 V (%) | 0.0016 | 0.0039 | 0.137 |
| v(iref) (mV) | 606.9 | 772.1 | 387.4 |
| own supply current (µA) | 0.486 | 0.281 | 0.774 |
| settling to 0.5 % from en (µs) | 4.0 | 2.0 | 6.3 |
| sleep supply current (nA) | 0.013 | 0.012 | 0.36 |
| sleep leakage of one 100 nA output (nA) | 0.003 | 0.001 | 0.95 |

The table was run before the park switches xp4 to xp6 were added. The testbench holds every output at 0.7 V in sleep as well, which xp4 to xp6 short onto the unit drains, so the reference sleeps far from its operating point. With them in place the bench reads the outputs 3.3 % high 10 µs after wake-up and a settling time of 9.0 to 10 µs (build/dev/wake13/bias1). The bias block before the wake-up changes of section 5 reads the same 9.1 µs at tt on that deck (rerun by hand in build/dev/wake13/h/bb_old). In the chain the loads park those pins low, and the chain figures of section 1 apply. The 100 nA outputs at ff_hot are read 10 µs after wake-up and are still 0.2 % above their settled value of 99.98 nA. The copies are low by v(iref) divided by the 1 GΩ source resistance of the testbench reference (0.61, 0.77 and 0.39 nA). Apart from that loss the outputs are 0.54 % (tt), 0.80 % (ss_cold) and 0.37 % (ff_hot) high. The two translinear sinks were 50 nA pairs of units until the loop moved to 100 nA (doc/notes/recip.md), and the two extra units of gate charge lengthened the settling from 3.3 to 4.0 µs at tt and from 5.8 to 6.3 µs at ff_hot.

The spread over 30 fixed-seed mismatch samples of benches/bias.sp at tt is given below. It was run before the translinear sinks became single units, so their rows are those of the pairs, and as single units they are expected to spread like the other 100 nA outputs.

| Output | Mean (nA) | σ (nA) | σ/mean (%) |
|---|---|---|---|
| ib_opamp | 99.95 | 0.254 | 0.25 |
| ib_vi | 99.97 | 0.208 | 0.21 |
| ib_comp | 99.99 | 0.283 | 0.28 |
| ib_vth | 99.93 | 0.284 | 0.28 |
| ib_rcp1 (50 nA pair, previous design) | 49.73 | 0.102 | 0.21 |
| ib_rcp2 (50 nA pair, previous design) | 49.73 | 0.115 | 0.23 |

Over the same 30 samples, settling read 3.1 to 3.5 µs, the output change from 0.4 to 0.9 V at most 0.011 % and the supply change at most 0.005 %.

In the chain the loads hold the outputs at or above the voltages below, read from the load blocks with ideal sinks (build/wip/loads.sp, nominal). The translinear rows come from benches/recip_situ.sp at -40 and 125 °C on the current loop. The lowest is ib_rcp1 at 0.51 V at ss_cold, so the 0.4 V point of the testbench covers every output.

| Output | tt (V) | ss_cold (V) | ff_hot (V) |
|---|---|---|---|
| ib_vth | 0.82 | 0.62 | 1.06 |
| ib_rcp1 | 0.69 to 0.78 | 0.51 to 0.60 | 0.87 to 0.96 |
| ib_rcp2 | 0.79 to 0.90 | 0.62 to 0.73 | 0.96 to 1.07 |
| ib_opamp, ib_vi, ib_comp | 0.82 | 0.62 | 1.06 |

With this block, the convert bench gives gain_ratio 0.907 to 1.033 (σ 0.043) over 8 mismatch samples at tt, and the wakeup bench gives settle_us 7.47 and 9.47 µs at tt and 5.47 and 9.47 µs at ff_hot (-40 and 125 °C) with first_code_lsb at most 0.008. These chain runs used the schematic of every block, and the bias netlist had no wire loads yet.

## 4 Known limitations

- Settling misses 3 µs at tt (3.3 µs) and at ff_hot (5.8 µs). The residual is a tail with a time constant of about 3 µs, set by the 1.2 pF of the pin and the 0.55 µS of the degenerated reference. Any step of the pin at wake-up decays only at that rate, and the switch charge and the drain-induced barrier lowering of xmf leave steps of 1 to 7 mV.
- At ss_cold the output units sit at dr = 0.42 V, so at 0.4 V the cascode has no headroom and the output falls by 0.18 %. At the 0.51 V that the chain gives ib_rcp1 the cascode has about 0.09 V.
- At ff_hot the unit drain sits only 0.07 V (2 VT) above the resistor, because the drain follows the unit Vgs, which is 70 mV at ff, 125 °C. The units are not saturated there, so the 1.4 mV by which the amplifier replica shifts with vdda moves the outputs by 0.14 %, and the output change from 0.4 to 0.9 V is 0.08 %.
- The resistors take about 21 MΩ of rppd in all.
- An output is one unit, while the reference is built of pairs of units in series. The single unit does not carry exactly twice the current of the pair at the same gate voltage, so the outputs are 0.4 to 0.8 % high. Building them as two parallel pairs would remove the error but double their gate charge at wake-up.
- The pin moves from 0.77 V at ss_cold to 0.39 V at ff_hot, so the 1 GΩ of the testbench reference moves the copies by 0.38 % across the corners.

## 5 Design failures met

**Wake-up of 2.5 µs.** The first units were W/L 2/10 µm, and the channel charge they took at wake pulled the iref node, which then recovered with the 1 pF of the pin. The units were shrunk and the en kick capacitor was added.

**Copies 6 % high at ff_hot.** The current feeding the vcn replica came from an uncascoded copy whose drain sat near vdda. That copy got its own cascode on vcn.

**Output switch acting as a cascode.** A thick-oxide switch in the drain path, with its gate at vdda, set the cascode drain to vdda minus its Vgs and raised the supply sensitivity to 0.32 %. The switches were moved into the unit sources, where the gate has the full rail.

**Output conductance of 0.65 to 1.61 %.** A single thin-oxide cascode with a replica-biased gate does not isolate the unit drain, because its drain-induced barrier lowering moves the unit drain by several millivolts for 0.5 V of output. The units became thick-oxide devices under regulated cascodes.

**Cascode gates pulled below vss at wake.** The first regulated version pulled the cascode gates to vdda in sleep, and at wake the amplifiers drove them below vss. The gates are clamped to vss in sleep.

**Pin current lost in sleep.** With one shared source switch for all amplifiers, the amplifiers took 26 nA from the pin at ff_hot. Each amplifier got its own source switch.

**Ringing of the 50 nA outputs.** A 50 mV output step rang for 250 ns in the 50 nA branches until 6 fF was put on their cascode gates.

**Amplifier too long.** Amplifiers of 16 µm length put too much gate capacitance on the unit drains and the loops oscillated.

**Copy mismatch of 13 to 16 % (σ/mean).** The thick-oxide units of 2 µm² in weak inversion gave σ/mean of 15.6 % on ib_vth over 30 mismatch samples at tt. Degenerated lv units of W/L 1/40 on 3 MΩ reached 0.3 % but put several picofarads on the pin and did not settle within 10 µs. The present design keeps degeneration and moves the gate line behind the follower.

**Settling read as 10 µs under mismatch.** Trapezoidal integration leaves an alternation from one time point to the next on the output source currents, ±6 % in some mismatch samples, which never decays. The testbench compared single points with the 0.5 % band, so every sample read the full window. Settling is now judged on 100 ns averages.

**Pin 0.4 V above its active level in sleep.** The first sleep switch from the pin to the follower drain was a thick-oxide PMOS with its bulk at vdda, which barely conducted at 0.6 V. It was replaced by a minimum transmission gate.

**Reference cascode leaking in sleep at ff_hot.** A self-cascode on the gate line (W/L 90) set the reference drain 3.6 VT above the resistor, but at ff, 125 °C it carried the whole pin current at zero Vgs in sleep, and the pin then had to charge by 0.18 V at wake. In sleep the reference drain also sat at a different level than when enabled, so the gate line was 3 mV off at ss_cold. The reference diode xcr became the twin of xmf, with a series switch, so the reference drain equals the gate line in both states.

**Output cascodes leaking into the reference.** In sleep the source holders pass whatever leaks through the output cascodes into the reference resistor. Cascodes of W/L 4/1 leaked about 5 nA at ff_hot and moved the sleep level of the gate line by 10 mV. They are now W/L 2/2.

**Pin step from the follower.** xmf sees 0.3 V across it as the sleep diode and 0.9 V as the follower, and its barrier lowering moved the pin by 8 to 13 mV between sleep and wake-up. A thick-oxide follower removed the step but put the pin at 1.15 V at ss_cold. xmf and xcr were lengthened to 20 µm, and the follower current was raised by 12 % through the width of xuf, which leaves 1.1 mV at tt and 4.5 mV at ff_hot.

**Amplifier offset at ff_hot.** The replica load xnr, first W/L 1/4, sat at 90 mV at ff, 125 °C, out of saturation, while the output loads sat at 0.27 V. Every output drain was 10 mV below dr and the supply change was 0.30 %. Loads of W/L 0.3/10 cut the offset to 2 mV and the supply change to 0.14 %. PMOS amplifiers of W/L 4/4 cut it no further and slowed wake-up to 7 µs.

**Pin current lost to the parked loads.** The reciprocal and itc blocks used to clamp ib_rcp1, ib_rcp2 and ib_vth to vss in sleep. Each of those three cascodes then conducted at zero gate-source voltage and passed 22.5 nA from sr1 through its source holder at ff, 125 °C, while the three cascodes on pins at vdda pushed 8.3 nA each into sr1. The pin slept at 0.315 V against 0.387 V enabled, and its recovery at wake with the reference's 3 µs time constant set the wake-up at 15.47 µs at 125 °C for tt, ss and ff (operating point of the ff_hot deck with en low, build/dev/wk/base/spec/wk/sl; wake-up deck build/dev/wk_settle.sp in build/dev/wk/base). Dropping the six holders removed the leak but let the unit sources move at wake, and the channel charge of the units then kicked the gate line (15.47 µs at tt, 25 °C, build/dev/wk/noh). A thin-oxide series switch of W/L 1/0.5 in each drain only halved the leak, and a thick-oxide one has no gate drive at ss_cold. The pins now park at the unit source level through xp4 to xp6, and the reciprocal block parks every node of its loop on ib_rcp1, so that no loop device has a drain-source voltage either (parking only the pins left 28 nA flowing through the loop diodes, build/dev/wk/park1). The pin then sleeps at 0.389 V at ff, 125 °C, the holders carry about 1 nA, the analog supply current in sleep at ff, 125 °C fell from 70 to 48 nA, and the wake-up at 125 °C became 11.47 µs at tt and ff and 9.47 µs at ss (build/dev/wk/park4).

**Gate line and pin stepped at wake-up.** The amplifier line y started from about 10 mV and charged through 1.5 MΩ, so the cascode gates, and with them the units' release of channel charge, came 0.15 to 0.3 µs after xqk had already pulled g down by 25 mV. g first sat low, then rose 7 to 9 mV above its level, and the pin gained 4 to 8 mV. The pin recovers in about 3 µs, and at 125 °C the two translinear sinks were still 0.1 % high each 10 µs after enable. The capacitor xqy from en and the clamp xky now start the amplifiers on the enable edge. With the units conducting earlier, xqk was reduced from 37 to 30 fF, and xuf was widened from 6.7 to 6.9 µm to move the awake pin level by 0.5 mV towards the sleep level at 125 °C. Over tt, ss_cold and ff_hot at −40 and 125 °C, the pin 2 µs after enable now sits −1.1 to +2.2 mV from its final level where it sat +2.7 to +5.5 mV before (build/dev/wake13/h/final1 and base), and in the span ending 11.5 µs after enable the charging current reads +0.12 % at tt and +0.17 % at ff_hot, 125 °C, against +0.30 % and +0.34 %. The figures before the change come from the wakeup_settle deck with the internal nodes saved, `build/dev/wake13/h/run.sh base` (folder build/dev/wake13/h/base), and those after from that deck and from the wakeup bench, `signoff sim signoff/bertemp.toml wakeup --corner tt,ss_cold,ff_hot --samples 0 -j 2 --out build/dev/wake13/wake1`, and the wake_nodes run of section 1. A 0.1 pF xqy did less (pin +3.6 mV against +2.5 mV 0.5 µs after enable at tt, 125 °C), and a larger xqk (45 and 54 fF) left the pin higher at every corner (build/dev/wake13/h/ky8.2, ky11.5, b_q55 and b_q60).

**Operating point lost in sleep.** With xqy alone, y floated in sleep and ngspice found no operating point at tt and −40 °C. The transient operating point it fell back on had the pin 105 mV low and ib_vth unparked (build/dev/wake13/h/ky11.5). xky gives y a level in sleep, and every case has converged since.

**Translinear sink starved by the loop.** At ss_cold and −40 °C the reciprocal loop held ib_rcp1 at 0.03 V until 6 µs after enable. The drain of xo5 followed the pin down, the unit went into triode, and when the pin rose again it released its channel charge onto g (+20 mV), which left −1.1 % on the charging current 11.5 µs after enable. The cause lay in the reciprocal block, and doc/notes/recip.md gives the fix. ib_rcp1 now falls at most 0.37 V, and g stays within 1.4 mV of its level from 2 µs after enable.
