# opamp

## 1 Design

The op-amp is a two-stage Miller amplifier with a PMOS input pair. It holds r1top at vptat by driving the gate of the degenerated PMOS driver in vi_mirror. The driver inverts, so the feedback from r1top returns to inp, the non-inverting input. ib_opamp (100 nA) feeds a PMOS diode, and the tail (600 nA) and the output-stage load (600 nA) are copies of it. Every PMOS source, the bias diode included, hangs on one rail behind a single thick-oxide switch, so the switch drop changes no current ratio.

Each half of the input pair has 560 kΩ of rppd in its source (gm·R about 5). This lowers the stage's Gm while the tail stays at 600 nA, so the slew rate is large against the loop bandwidth. The tail is cascoded, and the output device is cascoded from a replica stack at 1/12 of its current, so neither stage current follows vdda. The compensation is a 0.49 pF cap_cmim in series with a 100 kΩ rppd nulling resistor from out to the first-stage output x.

## 2 Ports

The ports are listed below.

| Port | Direction | Function |
|---|---|---|
| vdda, vss | supply | 1.08 to 1.32 V |
| en, enb | input | enable and its complement |
| ib_opamp | input | 100 nA sink from the bias block, sits at 0.62 to 1.07 V |
| inp | input | non-inverting input, from r1top |
| inn | input | inverting input, from vptat |
| out | output | driver gate, pulled to vdda when en = 0 |

## 3 Power-down

With en = 0 the bias line and out are pulled to vdda, x, vbo and vbp are pulled to vss, and thick-oxide switches open the tail and the output device's source. When the rail switch closes, the rail lifts vbp by about 0.35 V through the gate of the tail cascode, so the 0.15 pF capacitor xqbp from enb pulls vbp back down on the same edge (section 6). Thick-oxide devices are used for every switch, because a thin-oxide NMOS at ff and 125 °C leaks tens of nanoamperes with its gate at vss.

## 4 Results

The loop figures below come from benches/opamp_pm.sp and benches/vi.sp with the circuit in use, at each corner.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Ia/4 change, 1.08 to 1.32 V (%) | 0.0003 | 0.006 | 0.004 |
| input offset change, 1.08 to 1.32 V (µV) | 14 | 15 | 23 |
| loop phase margin (°) | 78.6 | 84.2 | 70.0 |
| op-amp supply current (µA) | 1.41 | 1.39 | 1.44 |
| op-amp sleep current (nA) | 1.4 | 1.1 | 21.4 |

## 5 Open issues

The input offset under mismatch is σ 6.0 mV (benches/opamp.sp, figure offset_mv, tt, 30 samples, range −10.2 to +14.0 mV), 2.5 % of vptat at 25 °C, against σ 1 mV wanted. The offset_mv figure is v(inn) − v(inp) at the operating point of the bench's closed loop. The versions tried so far are described in section 6, and none is in use.

The sleep current at ff_hot is 21.4 nA (benches/opamp.sp), above the 10 nA that the power-down needs. It flows through the rail switch while the tail cascode's gate is pulled to vss.

## 6 Design failures

**Systematic offset at ff_hot.** The first cut used W/L 1/2 for the NMOS mirror load. At ff and 125 °C its Vgs was 0.12 V, within 4 VT of vss, and the 15 mV difference between the mirror's two drains gave 5.4 mV of offset. Mirror and output devices at W/L 1/8 bring the offset below 0.7 mV at every corner.

**Slow wake-up.** With Cc = 0.94 pF the loop needed 6.4 µs at tt and 8.7 µs at ss_cold to settle to 0.5 %. The phase margin was above 77°, so Cc was halved to 0.49 pF. The loop bandwidth doubled and the wake-up time fell to 3.8 and 5.2 µs.

**Output cascode.** An NMOS cascode on the output device, biased from a long diode, was tried to raise the gain. It lowered the loop gain at ss_cold to 53 dB and added 2 to 4 mV of offset, so it was removed.

**Supply sensitivity.** Two terms moved the offset with vdda. The output device's drain follows vdda with the driver gate, so x moved 3.2 mV, and the hv PMOS tail switch in the tail device's source lost gate drive at 1.08 V, so the tail current moved 4 % and first moved 3.4 mV. The revised op-amp cascodes the output device from a replica stack (output device and cascode at 1/12 of their current), cascodes the tail, and feeds every PMOS source, the bias diode included, from one rail behind a single hv PMOS switch, so the switch drop no longer changes a current ratio. The series switch under the output device was dropped, because its drop at low en moved x by 0.1 mV at ss_cold. The bias mirror gates were reduced from 104 to 26 µm² to start faster. With the first-cut vi_mirror, Ia moves by less than 0.01 % at every corner, and the results are listed below.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| offset change, 1.08 to 1.32 V (µV) | 14 | 15 | 23 |
| Ia/4 change, 1.08 to 1.32 V (%) | 0.0003 | 0.006 | 0.004 |
| loop phase margin (°) | 78.6 | 84.2 | 70.0 |
| supply current (µA) | 1.41 | 1.39 | 1.44 |
| sleep current (nA) | 1.4 | 1.1 | 21.4 |

The tail cascode's gate is pulled to vss in sleep so that the tail conducts as soon as the bias settles. This raises the leakage at ff_hot from 3 to 21 nA through the rail switch. Pulling it to vdda instead keeps the leakage low but delays the first stage by about 1.5 µs at ss_cold.

**Input offset under mismatch.** Eight fixed-seed mismatch samples at tt give an input offset of −10.7 to +6.5 mV (σ 6 mV), against a target σ of 1 mV. Most of it is the NMOS mirror load. Its current mismatch is referred to the input through I/Gm of the degenerated pair, about 200 mV, so it reaches the input amplified. In a trial version the input degeneration was halved to 280 kΩ, the mirror load (w = 2 µm, l = 16 µm) and the output device were degenerated by the same 280 kΩ unit (the output device by two in parallel, its bias replicas by twelve times that), the input pair was enlarged to w = 32 µm, l = 2 µm, Cc was raised to 0.79 pF and the nulling resistor to 230 kΩ. The offset fell to −1.3 to +1.9 mV (σ 1.0 mV) and the loop gain rose to 77 dB, but the phase margin dropped to 40° at ff_hot. A 470 kΩ nulling resistor restored it to 79, 89 and 65° (tt, ss_cold, ff_hot), but the wake-up time at ss_cold rose from 5.0 to 6.4 µs because of the larger Cc and the lower slew rate. The change is not in use.

**Degenerated load, second trial.** The load was degenerated without halving the input degeneration, so that Cc could stay at 0.49 pF. The pair was enlarged to w = 32 µm, l = 2 µm with its wells at vdda, which lifts the sources by 40 to 100 mV through the body effect. The load became two W/L 4/24 devices on 420 kΩ each, and the output device W/L 1/12 without degeneration, so that x stays within 30 mV of first. The offset fell to σ 1.04 mV (benches/opamp.sp, tt, 30 samples), still above 1 mV, and the figures below show why the version is not in use. The large load gates put a pole near 400 kHz on first, below the loop's unity-gain frequency, and the settling tail that it leaves slows the wake-up. The systematic offset also grew to −0.8 mV at ff_hot. Degenerating the output device as well, to match the load, cut its gm and left 9 to 23° of phase margin.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| loop phase margin, benches/opamp_pm.sp (°) | 55.4 | 62.0 | 46.9 |
| wake-up to 0.5 %, benches/vi.sp (µs) | 7.9 | 6.8 | 6.6 |
| the same with the op-amp in use (µs) | 5.9 | 5.1 | 3.6 |
| r1top − vptat, benches/vi.sp at 1.08 V (mV) | +0.11 | +0.50 | −0.82 |
| sleep current, benches/vi.sp (nA) | 2.7 | 2.4 | 37.7 |

The load's threshold mismatch reaches the input multiplied by the ratio of the load's transconductance to the pair's, about 1.3 here, and the headroom between the pair's sources and first (0.17 V at ss_cold) sets how far the load can be degenerated. Larger load devices lower the offset but move the pole on first further down, so the next version has to keep the load gates small, for example by carrying most of the input current in separately biased sinks whose gates sit on a quiet node.

**Tail starved at wake-up.** At ss and −40 °C the rail lifted vbp from vss to 0.35 V at enable, and xmpd then pulled it on to 0.63 V, above its final 0.46 V, while vbo, and with it the replica sink xmnb, was still coming up. The tail cascode's source-gate voltage then stayed about 40 mV short of its final value for 0.8 µs and passed only part of the tail current, the tail node charged slowly, and the output left vdda 1.9 µs after enable. xqbp, 0.15 pF from enb to vbp, cancels the lift. vbp now dips 0.14 V below vss for 0.1 µs and overshoots its final level by 47 mV at most, the output leaves its sleep level 1.5 µs after enable at ss_cold, −40 °C, and 1.1 and 0.8 µs at tt and ff_hot (gate_start_us of benches/wake_nodes.sp, `signoff sim build/dev/wake13.toml wake_nodes --corner tt,ss_cold,ff_hot --samples 0 -j 2 --out build/dev/wake13/nodes1`). In the whole chain the charging current at ss_cold, −40 °C, in the span ending 7.5 µs after enable fell from +0.41 % to +0.27 % (wakeup_settle deck with internal nodes, `build/dev/wake13/h/run.sh c24` and `final1`). The phase margin is unchanged, at 78.6, 84.2 and 70.0° (`signoff sim signoff/bertemp.toml opamp_pm --corner tt,ss_cold,ff_hot --samples 0 -j 2 --out build/dev/wake13/pm1`).

**Wake-up changes not in use.** A 30 fF capacitor from en to vbo lifted vbo at enable but moved no span by more than 0.2 %, because the tail, not the output cascode, set the start (build/dev/wake13/h/o123). The driver gate was also parked one diode below vdda in sleep, by a thick-oxide switch in vi_mirror from the gate to the driver's drain in place of xswpull. The gate then slept 0.38 V above its final level instead of 0.54 V at ss_cold, −40 °C, but the output load pulled it back to vdda 0.5 µs after enable, before the first stage was up. It improved the third span after enable (from +97 % to +23 % at ss_cold, −40 °C) but not the settling time (build/dev/wake13/h/o1c24 and o12c24), and it left out floating in sleep when the op-amp stands alone, so it is not in use. The slew from vdda to the driver's threshold (about 0.4 V at 0.4 V/µs at ss_cold, −40 °C) is what remains of the start. The degenerated input pair delivers little more than vptat divided by its 1.1 MΩ of degeneration to x, so at −40 °C the slew rate is set by vptat and not by the tail.
