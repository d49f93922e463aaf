# vi_mirror

## 1 Design

vi_mirror turns the op-amp's gate voltage into Ia = vptat/R1 through R1 in rstring, and sinks Ia/4 at ia. The driver is four PMOS units (w = 2 µm, l = 2 µm each) with 6 Ru of rppd in the source, and the copy is one unit with 24 Ru, so Ia·Rs is equal on both sides and equals 6/13 of vptat. The degeneration cuts the driver's share of the loop gain from about 7 to about 1.7, which lets the op-amp run at a higher bandwidth and slew rate. Both sides are cascoded from one gate voltage vbc, so their Vsd match.

vbc is taken from a stack of a driver replica in moderate inversion and a cascode replica, fed with 50 nA. The driver keeps 0.18 V across it at ff and 125 °C and 0.41 V at ss and −40 °C. The copy feeds a wide-swing cascoded 1:1 NMOS sink. Its cascode gate vbn is a diode at 100 times the cascodes' current density, so the bottom devices sit at 6 to 7 VT at every temperature.

## 2 Ports

The ports are listed below.

| Port | Direction | Function |
|---|---|---|
| vdda, vss | supply | 1.08 to 1.32 V |
| en, enb | input | enable and its complement |
| ib_vi | input | 100 nA sink from the bias block, sits at 0.62 to 1.07 V |
| gate | input | driver gate, from the op-amp's out |
| r1top | output | driver drain into R1, returned to the op-amp's inp |
| ia | output | sinks Ia/4, pulled to vss when en = 0 |

## 3 Power-down

With en = 0 the op-amp holds gate at vdda, ib_vi and vbc are pulled to vdda, vbn, the sink input and ia are pulled to vss, and the vbc stack is opened at both ends. Every switch is thick-oxide, because a thin-oxide switch at ff and 125 °C leaks nanoamperes into the sink input and ia.

## 4 Results

The figures below come from benches/vi.sp (op-amp, vi_mirror and rstring in closed loop, vptat through 100 kΩ, ia held at 0.8 V). The supply current covers the op-amp and vi_mirror. The Ia/4 drawn at ia comes from the neighbouring block. The sink error compares ia with the copy current, read from the voltage across the copy's degeneration.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| ia (nA) | 183.0 | 130.7 | 268.4 |
| sink error against Ia/4 (%) | +0.46 | +0.32 | +1.36 |
| Ia/4 change, 1.08 to 1.32 V (%) | 0.20 | 0.31 | 0.16 |
| wake-up to 0.5 % (µs) | 3.8 | 5.2 | 3.6 |
| supply current (µA) | 2.38 | 2.06 | 2.83 |
| sleep current (nA) | 2.4 | 2.2 | 9.8 |

## 5 Open issues

The supply sensitivity misses the 0.02 % target by about ten times. Most of it is the op-amp's offset moving with the supply, and r1top moves by 0.49 mV at tt. The sink's ratio error of 0.1 to 1.4 % moves with temperature and adds curvature. It comes from the thin-oxide NMOS output conductance, which is 0.47 % per 10 mV of Vds even at l = 16 µm. The input and output cascodes differ in Vgs by about 10 mV because their drains sit at 0.32 and 0.8 V.

The testbench prints the sink ratio error directly (sink_ratio_pct, the worst of ia at 0.4 V, mid-range and vdda − 0.3 V) and its change from −40 to 125 °C at the corner's process and supply (sink_ratio_tc_pct). The copy current is read from an identical 24-unit rppd string placed across the copy's degeneration. The targets are 0.1 % and 0.05 %. The first cut gives the figures below.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| sink ratio error, worst over ia (%) | 0.52 | 0.31 | 1.60 |
| its change, −40 to 125 °C (%) | 0.79 | 0.56 | 1.14 |

## 6 Design failures

**Sink bottom devices out of saturation.** The first sink used W/L 1 bottom devices and vbn from a W/L 1/20 diode. At ff and 125 °C the bottom devices sat at 0.08 V, and ia was 17 % high. A diode at 100 times the cascodes' density now sets vbn, so the bottom devices' Vds scales with VT.

**vbn from replicas.** vbn was also tried as a cascode replica on top of a bottom-device replica. The lv NMOS threshold spread across the corners left the bottom devices at 0.09 V at ff_hot and the ratio 6 % high.

**Driver Vsd at ff_hot.** With a weak-inversion replica (l = 2 µm) in the vbc stack, the driver kept only 0.11 V at ff and 125 °C. The replica is now l = 6 µm.

**Sink ratio, outer cascode.** A second cascode was placed on the output side, with its gate from a 50 nA replica stack (outer cascode on a bottom device), so that the inner output cascode's drain sits at the input side's drain voltage. The cascodes were reduced to w = 16 µm, l = 2 µm, and vbn and vb2 were precharged to vdda in sleep with their diodes switched at the source. The error fell to 0.03 % at tt and 0.04 % at ss_cold, but its change over temperature stayed at 0.28 % at tt and reached 0.55 % at ff_hot, where the outer cascode leaves saturation with ia at 0.4 V. The replica runs at a constant 50 nA while Ia/4 is PTAT, so its drain match drifts by about 20 mV across temperature. The wake-up time at ss_cold became 5.6 µs, and the sleep current at ff_hot rose to 199 nA. The change is not in use. Feeding the replica from a scaled copy of Ia, or a gain-boosted output cascode, is the next step.

**Sink and copy mismatch, 30 samples.** benches/vi.sp prints ia_ratio_pct, the current at ia against a quarter of the R1 current, which is read through a 0 V source between the driver's drain and r1top. Over 30 samples at tt its σ is 1.77 % (range −2.6 to +4.5 %) against 0.5 % wanted. The sink ratio has σ 1.66 % and the copy ratio σ 0.64 %, so the sink dominates. The rppd unit of the degeneration (w = 0.5 µm, l = 49 µm) was found to vary by 0.43 % between instances (100 instances in one mismatch run at tt), which alone gives 0.17 % on the driver's 6 units and 0.09 % on the copy's 24.

**Sink and copy mismatch.** Eight fixed-seed mismatch samples at tt give a sink ratio of −3.3 to +2.6 % (σ 2.2 %) and a change from −40 to 125 °C (sink_ratio_drift_pct) with σ 1.2 %, against targets of 0.5 % and 0.2 %. The copy ratio (driver current against four times the copy current, copy_ratio_pct) has σ 0.64 % against 0.5 %. The sink bottom devices run near weak inversion, so their threshold mismatch turns into current mismatch at about 1.6 % per millivolt. In a trial version they were enlarged to w = 2 µm, l = 32 µm and degenerated by 12 Ru each (Ia/4·Rs about 2 VT). The sink ratio σ fell to 0.5 % and the drift σ to 0.30 %, but the wake-up time at tt rose from 4.0 to 6.5 µs, because the larger gates on sinkin are charged through the degeneration. The change is not in use. Because the mismatch term scales with 1/T, the drift target needs a ratio σ near 0.35 % at 25 °C, which takes more area or more degeneration than the 0.4 V floor at ia allows at 125 °C.
