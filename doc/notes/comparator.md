# comparator

## 1 Design

The comparator is a two-stage open-loop amplifier with a PMOS input pair and an output inverter. ib_comp (100 nA) feeds a PMOS diode, and the tail (600 nA) and the second-stage load (400 nA) are copies of it. The input pair (W/L 16/2) works in weak inversion at both inputs between 0 and 0.3 V. Its NMOS mirror load (W/L 1/4) keeps d1 and o1 above 4VT even at ff_hot, where the input pair's Vsg falls to about 0.15 V.

out is high when inp > inn. The second-stage device xn2 runs at the current density of the mirror when the load carries 400 nA, so the stage trips at balance and the systematic offset stays small. All devices in the signal path have L = 2 or 4 µm, because at ff_hot the short-channel drain terms of the first cut moved the trip point by several millivolts.

## 2 Ports

The ports are listed below.

| Port | Direction | Function |
|---|---|---|
| vdda, vss | supply | 1.08 to 1.32 V |
| en, enb | input | enable and its complement |
| ib_comp | input | 100 nA sink from bias, sits at 0.62 V (ss_cold) to 0.82 V (tt) |
| inp | input | vramp |
| inn | input | vth from the tap tree, about 1 MΩ source |
| out | output | high when inp > inn, low when en = 0 |

## 3 Power-down

With en = 0 the bias line and o2 are pulled to vdda and o1 to vss, so out is low. Every NMOS source has a thick-oxide series switch, because a thin-oxide NMOS at ff and 125 °C leaks tens of nanoamperes with its gate at vss. The switches run at one current density, so their drops do not move the trip point.

## 4 Results

All figures come from benches/comparator.sp. inp ramps at 3.4 mV/µs, inn is 0.25 V through 1 MΩ with 30 fF, and out drives 5 fF. The delay runs from inp = 0.25 V to out = vdda/2. The supply current is given before the crossing, when the second stage is off, and after it.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| delay (µs) | 0.79 | 0.85 | 0.52 |
| delay change 1.08 to 1.32 V (ns) | −1.3 | −2.1 | −10.1 |
| supply current before the crossing (µA) | 0.71 | 0.71 | 0.75 |
| supply current after the crossing (µA) | 1.12 | 1.11 | 1.17 |
| sleep current (nA) | 0.15 | 0.0001 | 7.2 |
| out in sleep (V) | < 1e-6 | < 1e-7 | 1.1e-5 |

## 5 Design failures

**Sleep leakage.** The first cut pulled o2 to vdda in sleep and relied on xn2 being off. At ff_hot xn2 still passed 290 nA with its gate at vss. Thick-oxide series switches in every NMOS source cut this to 7 nA.

**Offset at ff_hot.** With L = 1 µm loads and a W/L 8/1 input pair the comparator tripped 1.9 µs early at ff_hot (about 6 mV), and the trip point moved 340 ns between 1.08 and 1.32 V. The mirror ran at Vds near 3VT, which left a first-stage gain of about 5, and drain-induced barrier lowering in xn2 at Vds = vdda/2 shifted its trip level. Longer devices (L = 4 µm in the mirror, xn2 and the bias copies, L = 2 µm in the input pair) brought the delay to 0.52 µs and its supply term to 10 ns.

**Larger input pair and mirror.** To cut the offset, the pair was enlarged to W/L 32/4 and the mirror to W/L 6/24, with xn2 at W/L 8/24. The static offset fell from σ 2.1 to 0.49 mV (hand mismatch runs of the DC sweep, tt, 30 seeds), but the delay rose to 3.2 µs at tt and 2.1 µs at ff_hot, because o1 now charges the large gate of xn2. With xn2 at W/L 2.67/8 the delay was still 1.86 µs at tt and the systematic offset grew to +0.35 mV, from the channel-length difference between xn2 and the mirror. The version is not in use.

## 6 Open issues

The static input offset is σ 2.16 mV (benches/comparator.sp, figure offset_mv from a DC sweep of inp, tt, 30 samples, range −5.5 to +3.4 mV). Against vthtop of 289 mV (benches/vi.sp, tt) this is 0.75 % of the gain, above the 0.3 % share allowed for the comparator. Most of it is the W/L 1/4 mirror (4 µm²).

The delay at tt is 0.84 µs at −40 °C, 0.80 µs at 25 °C and 0.65 µs at 125 °C (benches/comparator.sp, no mismatch), a change of 0.20 µs or 1.6 counts at 8 MHz across the range. The delay varies from 0.52 to 0.85 µs over the corners, which is a count offset of about 2.6 counts that drifts with temperature. The wake-up from en was not simulated on its own, and the delay at ss_cold is within 0.15 µs of the 1 µs limit.
