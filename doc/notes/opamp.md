# opamp

## 1 Design

The op-amp is a two-stage Miller amplifier with a PMOS input pair. It holds r1top at vptat by driving the gate of the degenerated PMOS driver in vi_mirror. The driver inverts, so the feedback from r1top returns to inp, the non-inverting input. ib_opamp (100 nA) feeds a PMOS diode, and the tail (600 nA) and the output-stage load (600 nA) are copies of it.

Each half of the input pair has 560 kΩ of rppd in its source (gm·R about 5). This lowers the stage's Gm to about 1.5 µS while the tail stays at 600 nA, so the slew rate Itail/Cc is large against the loop bandwidth. The compensation is a 0.49 pF cap_cmim in series with a 100 kΩ rppd nulling resistor from out to the first-stage output x. The NMOS mirror load and the output device use W/L 1/8, which keeps x and its mirror near 0.2 V at ff and 125 °C.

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

With en = 0 the bias line and out are pulled to vdda, x is pulled to vss, and thick-oxide switches open the tail and the output device's source. Thick-oxide devices are used for every switch, because a thin-oxide NMOS at ff and 125 °C leaks tens of nanoamperes with its gate at vss.

## 4 Results

The op-amp alone was simulated with out held near vdda − 0.5 V and 200 fF of load (benches/opamp.sp), and in the closed loop of benches/opamp_pm.sp.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| open-loop gain (dB) | 54.9 | 55.4 | 51.6 |
| op-amp unity-gain frequency (kHz) | 387 | 341 | 422 |
| supply current (µA) | 1.26 | 1.21 | 1.28 |
| sleep current (nA) | 1.2 | 1.1 | 3.4 |
| loop phase margin (°) | 78.6 | 83.7 | 70.8 |
| loop unity-gain frequency (kHz) | 516 | 460 | 547 |
| loop gain at 10 Hz (dB) | 61.1 | 60.3 | 59.1 |

## 5 Open issues

The loop gain of 60 dB is too low for the supply target. Across 1.08 to 1.32 V the input offset moves by 0.49 mV at tt, which moves Ia by 0.2 % against the 0.02 % allowed. A revised op-amp that meets the supply target has been simulated but is not yet in use, because its power-down leakage and the block's wake-up time still miss (section 6, supply sensitivity).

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
