# Bias block design notes

## 1 Design

The iref pin feeds the reference diode xmr, which stays connected and biased in sleep and carries only the pin current. Six copies of xmr sink the output currents. Each copy is a unit device (W/L 1/10 at 50 nA) under an NMOS cascode, with a series switch in its source that en opens in sleep. The reference diode and the two replica devices carry always-on switches of the same size, so every unit sees the same source drop.

The cascode gate vcn is built by a replica. A copy of the reference current (xmk) is mirrored by a PMOS pair into a diode stack of one unit (xmr2) and one cascode (xmx) at the output densities. The output units therefore see Vds equal to v(iref). The vcn branch takes 50 nA from vdda, only while en is high. In sleep vcn is clamped to vss. A 37 fF capacitor from en lifts vcn at wake, so that the cascodes do not wait for 50 nA to charge them.

## 2 Ports

The ports are listed below.

| Port | Direction | Function |
|---|---|---|
| vdda, vss | supply | 1.08 to 1.32 V |
| en, enb | input | enable and its complement |
| iref | input | 100 nA reference current |
| ib_opamp, ib_vi, ib_comp, ib_vth | output | 100 nA sinks |
| ib_rcp1, ib_rcp2 | output | 50 nA sinks |

## 3 Operating figures

The figures below come from benches/bias.sp with every output held at 0.7 V unless noted.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| 100 nA outputs (nA) | 100.34 | 100.08 | 104.06 |
| 50 nA outputs (nA) | 50.12 | 49.92 | 52.05 |
| 100 nA output at 0.4 V (nA) | 99.91 | 99.64 | 102.89 |
| output change, 0.4 to 0.9 V (%) | 0.65 | 0.66 | 1.61 |
| output change, vdda 1.08 to 1.32 V (%) | 0.028 | 0.036 | 0.095 |
| v(iref) (mV) | 233.8 | 327.6 | 111.3 |
| own supply current (µA) | 0.101 | 0.100 | 0.107 |
| settling to 0.5 % from en (µs) | 1.07 | 0.87 | 1.38 |
| sleep supply current (nA) | 0.09 | 0.007 | 1.20 |
| sleep leakage of one 100 nA output (nA) | 0.006 | 0.00004 | 1.93 |

## 4 Known limitations

- The output conductance misses the 0.05 % target by more than ten times. The thin-oxide cascodes have a large drain-induced barrier lowering, so a single cascode does not isolate the unit drain. A regulated cascode, or a thick-oxide cascode with vcn taken from a higher node, is the likely fix, within the 0.6 µA of budget still unused.
- At ff, 125 °C the copies are 4 % high, because v(iref) falls to 111 mV and the unit drains no longer track the diode closely.
- The diode sits at 234 mV at tt, lower than the 0.35 V aimed for, because a higher diode voltage would leave no room for the cascode at 0.4 V of output.

## 5 Design failures met

**Wake-up of 2.5 µs.** The first units were W/L 2/10 µm, and the channel charge they took at wake pulled the iref node, which then recovered with the 1 pF of the pin. The units were shrunk to 0.4/4 µm and the cascodes to 1 µm lengths, and the en kick capacitor was added.

**Copies 6 % high at ff_hot.** The current feeding the vcn replica came from an uncascoded copy whose drain sat near vdda. That copy now has its own cascode on vcn.

**Output switch acting as a cascode.** A thick-oxide switch in the drain path, with its gate at vdda, set the cascode drain to vdda minus its Vgs and raised the supply sensitivity to 0.32 %. The switches were moved into the unit sources, where the gate has the full rail.
