# itc

## 1 Design

The ramp capacitor is four equal cap_cmim units of 26.1 µm × 26.1 µm (2,725 µm², about 4.1 pF) from vramp to vss. While ramp_rst is high the thick-oxide switch xrst holds vramp at 0 V. When ramp_rst falls, Ib from recip charges the capacitor. A dummy xdum with half the gate area of xrst, its source and drain both on vramp, is driven by an inverted copy of ramp_rst. It takes back the channel charge that xrst releases, and since both charges scale with vdda the residue hardly does.

The threshold source mirrors ib_vth 1 : 1 into vthtop, the top of the R2 string, with a self-biased low-voltage cascode. The cascodes share the gate of the mirror devices and are 20 times wider, so both mirror devices run at the same Vsd. The cascodes are kept narrow (W/L 10), because their gate-drain tunnelling current follows vdda at 125 °C.

## 2 Ports

The ports are listed below.

| Port | Direction | Function |
|---|---|---|
| vdda, vss | supply | 1.08 to 1.32 V |
| en, enb | input | enable and its complement |
| ramp_rst | input | high holds vramp at 0 V, full-swing standard-cell output |
| ib_vth | input | 100 nA sink from bias, sits at 0.62 to 1.06 V |
| vramp | output | ramp node, charged by Ib from recip |
| vthtop | output | threshold current into the R2 string |

## 3 Power-down

With en = 0 a thick-oxide pull-up takes ib_vth to vdda, which turns the mirror off, and vthtop falls to 0 V through the string. A thick-oxide clamp gated by enb holds vramp at 0 V in case ramp_rst is not high in sleep. The clamp and xrst leak 3.5 pA and 4 pA at ff_hot.

## 4 Results

All figures come from benches/itc.sp, with an ideal 13.7 nA source into vramp, an ideal 100 nA sink on ib_vth (1 GΩ across each) and 2.9 MΩ on vthtop. The charge injection is the step on vramp at release with no ramp current. The threshold current is also given with the 1 GΩ shunt removed, because the shunt alone moves it by 0.24 %.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| ramp slope (mV/µs) | 3.31 | 3.01 | 3.67 |
| threshold current (nA) | 100.9 | 100.7 | 101.2 |
| threshold current change 1.08 to 1.32 V, mirror alone (%) | 0.020 | 0.025 | 0.042 |
| threshold current change 1.08 to 1.32 V, with 1 GΩ shunt (%) | 0.26 | 0.26 | 0.28 |
| charge injection at release (µV) | 27 | 21 | 33 |
| charge injection change 1.08 to 1.32 V (µV) | 5.1 | 4.4 | 5.7 |
| reset switch and clamp leakage at 0.3 V (pA) | 0.006 | < 0.01 | 7.7 |

The block draws the 100 nA threshold current plus its input, and no other static current.

## 5 Design failures

**Switch leakage.** The first reset switch (W/L 0.6/0.5) leaked 25 pA at ff_hot with vramp at 0.3 V. It is now W/L 0.3/1 (4 pA), and the sleep clamp is W/L 0.3/2 (3.5 pA).

**Tunnelling in the threshold cascode.** With W/L 40 cascodes the mirror alone moved 0.10 % between 1.08 and 1.32 V at ff_hot, from the gate-drain tunnelling of the cascode on vthtop. Narrowing them to W/L 10 brought this to 0.04 %.

## 6 Open issues

The dummy now over-compensates (27 µV of positive pedestal at tt), because xrst became longer while the dummy kept L = 0.5 µm. Its supply term (5 µV) is well inside the allocation, so it was left. The threshold current at ff_hot moves 0.04 % across the supply range, above the 0.02 % target.
