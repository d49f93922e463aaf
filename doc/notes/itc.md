# itc

## 1 Design

The ramp capacitor is four equal cap_cmim units of 51.57 µm × 51.57 µm (10,638 µm², about 15.9 pF) from vramp to vss, four times the previous one, because the translinear loop now delivers four times the current (doc/notes/recip.md). Its size centres the corners in the gain-trim range. While ramp_rst is high the thick-oxide switch xrst (seven units of W/L 0.3/1 in parallel) holds vramp at 0 V. When ramp_rst falls, Ib from recip charges the capacitor. A dummy xdum with half the gate area of xrst, its source and drain both on vramp, is driven by an inverted copy of ramp_rst. It takes back the channel charge that xrst releases, and since both charges scale with vdda the residue hardly does.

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

All figures come from benches/itc.sp, run with `signoff sim signoff/bertemp.toml itc --corner tt,ss_cold,ff_hot --samples 0` on the circuits of this release, with an ideal 54.8 nA source into vramp, an ideal 100 nA sink on ib_vth (1 GΩ across each) and 2.9 MΩ on vthtop. The charge injection is the step on vramp at release with no ramp current. The mirror ratio is the current into vthtop over the current delivered by the sink. Its residual at 125 °C removes a line through 25 and 105 °C and is given in kelvin, because the conversion gain follows the ratio.

The figures of the current design are listed below.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| ramp slope (mV/µs) | 3.42 | 3.11 | 3.79 |
| threshold current (nA) | 100.0 | 100.2 | 99.2 |
| mirror ratio | 0.9942 | 0.9977 | 0.9842 |
| ib_vth (V) | 0.58 | 0.41 | 0.78 |
| threshold current change 1.08 to 1.32 V, mirror alone (%) | 0.004 | 0.003 | 0.016 |
| threshold current change 1.08 to 1.32 V, with 1 GΩ shunt (%) | 0.24 | 0.24 | 0.25 |
| mirror ratio residual at 125 °C (°C) | 0.04 | 0.02 | 0.09 |
| charge injection at release (µV) | 48 | 38 | 60 |
| charge injection change 1.08 to 1.32 V (µV) | 9.2 | 8.1 | 10.5 |
| reset switch and clamp leakage at 0.3 V (pA) | 1.5 | 1.5 | 34.6 |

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

The table below lists the currents into vramp at ff_hot (125 °C, 1.32 V) other than Ib, against Ib = 40.2 nA. The switch figures come from benches/itc.sp with vramp held at 0.3 V and reset low, and the recip output from benches/recip.sp with ib held at 0.15 V. A positive figure flows into the node.

| Device on vramp | Leakage (pA) | Share of Ib (%) |
|---|---|---|
| ramp capacitor (cap_cmim, no leakage in the model) | 0 | 0 |
| reset switch xrst | −29.5 | −0.073 |
| charge dummy xdum | −0.09 | 0.000 |
| sleep clamp xslp | −3.5 | −0.009 |
| recip output, drain junction of xhv | +5.5 | +0.014 |
| comparator input gate | not measured | |

The net −27.6 pA is −0.07 % of Ib at 125 °C, worth about −0.2 °C after the trim. The comparator input was not simulated in either block bench.

## 6 Design failures

**Switch leakage.** The first reset switch (W/L 0.6/0.5) leaked 25 pA at ff_hot with vramp at 0.3 V. It is now W/L 0.3/1 (4 pA), and the sleep clamp is W/L 0.3/2 (3.5 pA).

**Reset switch on-resistance.** Ib flows through the closed reset switch until release, so the ramp starts at Ib·Ron, and Ron follows vdda. With the four-times larger Ib and the W/L 0.3/1 switch, the supply bench moved the count by 2.3, 3.2 and 1.7 LSB (tt, ss_cold, ff_hot) between 1.08 and 1.32 V at gain code 0, and by 2.4, 3.0 and 1.8 LSB at code 31. The switch became seven of the old units in parallel (W/L 0.3/1 each), and its leakage at ff_hot rose from 4 to 30 pA, 0.07 % of Ib against 0.04 % before. A single device of W/L 2/1 (one or two fingers) stalled the transient at release at some corners, with ngspice reporting a timestep too small on vramp, and the parallel units of the old geometry do not.

**Tunnelling in the threshold cascode.** With W/L 40 cascodes the mirror alone moved 0.10 % between 1.08 and 1.32 V at ff_hot, from the gate-drain tunnelling of the cascode on vthtop. Narrowing them to W/L 10 brought this to 0.04 %.

**Mirror matching.** The W/L 2/4 µm mirror copied ib_vth with a sigma of 2.44 %. A W/L 8/32 µm mirror reached 0.36 %, but its gate current lowered the ratio by 0.45 % at ff_hot.

**Wake-up of the large mirror gate.** With the gate pulled to vdda in sleep, the 100 nA sink had to pull the larger gate down at wake-up, and the threshold current took 16 µs to settle at ff_hot. In the whole chain the comparator tripped during wake-up at 105 °C, ff, before the ramp was released. The gate is now parked at vss behind a source switch, and the W/L 2/64 µm mirror settles in 1.8 µs. W/L 3/40 µm and 2.5/44 µm settled in about 11 µs.

## 7 Threshold current in situ

benches/th_situ.sp holds the whole analog section with the ramp node at 0.125 V and gain code 0, as the model bench does, with ammeters on ib_vth and on the top of the R2 string. It splits the tap unit (the least-squares slope over taps 85 to 116) into the bias copy (ib_vth over Iref), the mirror (string current over ib_vth), the string (unit per Ru over string current) and Ru. The departure of each factor at 125 °C from the quadratic through −40, 25 and 105 °C is listed below (`signoff sim signoff/bertemp.toml th_situ --corner tt,ss_cold,ff_hot --samples 0 -j 2`, out folder build/dev/th_work/situ_base).

| Factor, departure at 125 °C (%) | tt | ss_cold | ff_hot |
|---|---|---|---|
| tap unit | −0.002 | +0.057 | +0.096 |
| bias copy | −0.003 | +0.058 | +0.089 |
| mirror | +0.002 | +0.000 | +0.010 |
| string | −0.000 | −0.000 | −0.000 |
| Ru | −0.000 | −0.000 | −0.000 |

The same figures follow from the model bench's own sweep, so the tap unit has no hot-end rise beyond 0.1 %. The larger leak term of the model fit (0.88 % at ss with k = 60 K) stands for curvature, because an exponential with k of 40 K or more is close to a quadratic over −40 to 125 °C and trades against the fitted tc2. The device currents on the path at 125 °C, in percent of the string current, are listed below (same run).

| Device | tt | ss_cold | ff_hot |
|---|---|---|---|
| xm1 / xm2 drain junction | −0.075 / −0.075 | +0.013 / +0.013 | −0.269 / −0.269 |
| xm2c drain junction on vthtop, to its own well n2 | +0.52 | +0.33 | +0.75 |
| mirror gate tunnelling into ib_vth | +0.75 | +0.33 | +1.64 |
| clamp xpd on ib_vth | +0.002 | +0.001 | +0.005 |
| comparator input gate | +0.000 | +0.000 | −0.000 |

The tap tree with its W = 4 µm pass devices draws 0.011 % through its junctions at every corner, which moves the string factor by −0.004 % (out folder build/dev/th_work/blk_w4). The mirror junctions match and cancel. The junction of xm2c returns its current to n2, so the string still carries the current of xm2. The gate tunnelling sets the low ratio at ff_hot and changes by less than 0.1 % from 105 to 125 °C.

## 8 Open issues

ib_vth sits at 0.41 V at ss_cold, just above the 0.4 V floor of the bias output. The dummy over-compensates (27 µV of positive pedestal at tt), because xrst became longer while the dummy kept L = 0.5 µm. Its supply term (5 µV) is well inside the allocation, so it was left.
