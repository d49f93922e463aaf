# itc

## 1 Design

The ramp capacitor is four equal cap_cmim units of 25.73 µm × 25.73 µm (2,648 µm², about 3.97 pF) from vramp to vss. While ramp_rst is high the thick-oxide switch xrst holds vramp at 0 V. When ramp_rst falls, Ib from recip charges the capacitor. A dummy xdum with half the gate area of xrst, its source and drain both on vramp, is driven by an inverted copy of ramp_rst. It takes back the channel charge that xrst releases, and since both charges scale with vdda the residue hardly does.

The threshold source mirrors ib_vth 1 : 1 into vthtop, the top of the R2 string, with a self-biased low-voltage cascode. The mirror devices are W/L 2/64 µm (128 µm² each), near strong inversion, which gives a ratio sigma of 0.27 %. The cascodes share the gate of the mirror devices and are much wider, so both mirror devices run at the same Vsd. The cascodes are kept narrow (W/L 10), because their gate-drain tunnelling current follows vdda at 125 °C. One thick-oxide switch xsws feeds both mirror sources, so it adds no mismatch.

## 2 Ports

The ports are listed below.

| Port | Direction | Function |
|---|---|---|
| vdda, vss | supply | 1.08 to 1.32 V |
| en, enb | input | enable and its complement (only enb is used) |
| ramp_rst | input | high holds vramp at 0 V, full-swing standard-cell output |
| ib_vth | input | 100 nA sink from bias, sits at 0.42 to 0.78 V |
| vramp | output | ramp node, charged by Ib from recip |
| vthtop | output | threshold current into the R2 string |

## 3 Power-down

With en = 0 the source switch xsws opens the mirror, a thick-oxide clamp holds ib_vth at vss, and vthtop falls to 0 V through the string. At wake-up the mirror diode charges its gate up from vss with a large current, so the threshold current settles to 0.5 % in 1.8 µs at ff_hot (hand deck of the block alone, 100 nA ideal sink, en stepped at 1 µs). A thick-oxide clamp gated by enb holds vramp at 0 V in case ramp_rst is not high in sleep. The clamp and xrst leak 3.5 pA and 4.2 pA at ff_hot. The sleep current of the new source switch has not been measured at block level. The powerdown bench of the whole chain covers it.

## 4 Results

All figures come from benches/itc.sp, run with `signoff sim` at each corner, with an ideal 13.7 nA source into vramp, an ideal 100 nA sink on ib_vth (1 GΩ across each) and 2.9 MΩ on vthtop. The charge injection is the step on vramp at release with no ramp current. The mirror ratio is the current into vthtop over the current delivered by the sink. Its residual at 125 °C removes a line through 25 and 105 °C and is given in kelvin, because the conversion gain follows the ratio.

The figures of the current design are listed below.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| ramp slope (mV/µs) | 3.40 | 3.10 | 3.77 |
| threshold current (nA) | 100.0 | 100.2 | 99.2 |
| mirror ratio | 0.9942 | 0.9977 | 0.9842 |
| ib_vth (V) | 0.58 | 0.41 | 0.78 |
| threshold current change 1.08 to 1.32 V, mirror alone (%) | 0.004 | 0.003 | 0.016 |
| threshold current change 1.08 to 1.32 V, with 1 GΩ shunt (%) | 0.24 | 0.24 | 0.25 |
| mirror ratio residual at 125 °C (°C) | 0.04 | 0.02 | 0.09 |
| charge injection at release (µV) | 27 | 21 | 34 |
| charge injection change 1.08 to 1.32 V (µV) | 5.2 | 4.6 | 5.9 |
| reset switch and clamp leakage at 0.3 V (pA) | 1.5 | 1.5 | 9.2 |

The previous mirror (W/L 2/4 µm, gate pulled to vdda in sleep) gave the figures below on the same bench.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| mirror ratio | 1.0006 | 1.0005 | 1.0014 |
| ib_vth (V) | 0.82 | 0.62 | 1.06 |
| threshold current change 1.08 to 1.32 V, mirror alone (%) | 0.021 | 0.026 | 0.043 |
| mirror ratio residual at 125 °C (°C) | 0.04 | 0.03 | 0.12 |

The mirror ratio over 30 mismatch samples at tt (figure mirror_ratio, configuration build/dev/itc_mm.toml) has a sigma of 0.27 % of its mean, against 2.44 % for the previous mirror.

The low ratio at ff_hot (−1.6 %) is gate tunnelling of the mirror devices into ib_vth. It hardly changes with temperature, so it moves the gain and is removed by the trim. The block draws the 100 nA threshold current plus its input, and no other static current.

## 5 Leakage on the ramp node

The table below lists the currents into vramp at ff_hot (125 °C, 1.32 V) other than Ib, against Ib = 10.6 nA. The switch figures come from benches/itc.sp with vramp held at 0.3 V and reset low, and the recip output from benches/recip.sp with ib held at 0.15 V. A positive figure flows into the node.

| Device on vramp | Leakage (pA) | Share of Ib (%) |
|---|---|---|
| ramp capacitor (cap_cmim, no leakage in the model) | 0 | 0 |
| reset switch xrst | −4.2 | −0.040 |
| charge dummy xdum | −0.02 | 0.000 |
| sleep clamp xslp | −3.5 | −0.033 |
| recip output, drain junction of xhv | +1.5 | +0.014 |
| comparator input gate | not measured | |

The net −6.2 pA is −0.06 % of Ib at 125 °C, worth about −0.2 °C after the trim. The comparator input was not simulated in either block bench.

## 6 Design failures

**Switch leakage.** The first reset switch (W/L 0.6/0.5) leaked 25 pA at ff_hot with vramp at 0.3 V. It is now W/L 0.3/1 (4 pA), and the sleep clamp is W/L 0.3/2 (3.5 pA).

**Tunnelling in the threshold cascode.** With W/L 40 cascodes the mirror alone moved 0.10 % between 1.08 and 1.32 V at ff_hot, from the gate-drain tunnelling of the cascode on vthtop. Narrowing them to W/L 10 brought this to 0.04 %.

**Mirror matching.** The W/L 2/4 µm mirror copied ib_vth with a sigma of 2.44 %. A W/L 8/32 µm mirror reached 0.36 %, but its gate current lowered the ratio by 0.45 % at ff_hot.

**Wake-up of the large mirror gate.** With the gate pulled to vdda in sleep, the 100 nA sink had to pull the larger gate down at wake-up, and the threshold current took 16 µs to settle at ff_hot. In the whole chain the comparator tripped during wake-up at 105 °C, ff, before the ramp was released. The gate is now parked at vss behind a source switch, and the W/L 2/64 µm mirror settles in 1.8 µs. W/L 3/40 µm and 2.5/44 µm settled in about 11 µs.

## 7 Open issues

ib_vth sits at 0.41 V at ss_cold, just above the 0.4 V floor of the bias output. The dummy over-compensates (27 µV of positive pedestal at tt), because xrst became longer while the dummy kept L = 0.5 µm. Its supply term (5 µV) is well inside the allocation, so it was left.
