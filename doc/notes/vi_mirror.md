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

The figures below come from benches/vi.sp (op-amp, vi_mirror and rstring in closed loop, vptat through 100 kΩ, ia held at 0.8 V), run with `signoff sim signoff/bertemp.toml vi --corner tt,ss_cold,ff_hot --samples 0` on the circuits of this release. The supply current covers the op-amp and vi_mirror. The Ia/4 drawn at ia comes from the neighbouring block. The sink error compares ia with the copy current, read from the voltage across the copy's degeneration.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| ia (nA) | 182.3 | 130.7 | 266.1 |
| sink error against Ia/4, worst over ia (%) | 0.12 | 0.08 | 0.70 |
| its change, −40 to 125 °C (%) | 0.35 | 0.25 | 0.55 |
| Ia/4 change, 1.08 to 1.32 V, ia held (%) | 0.005 | 0.004 | 0.010 |
| wake-up to 0.5 % (µs) | 3.2 | 4.4 | 2.3 |
| supply current (µA) | 2.53 | 2.23 | 2.98 |
| sleep current (nA) | 2.8 | 2.4 | 27.8 |

In the whole section ia is not held. It sits one diode below the reciprocal's rail, so it follows vdda. benches/recip_situ.sp gives the change of Ia/4 from 1.08 to 1.32 V at 25 °C as +0.067, +0.084 and +0.063 % (tt, ss_cold, ff_hot), of which r1top carries +0.035, +0.052 and +0.029 %. The op-amp phase margin (bench opamp_pm) is 78.6, 84.2 and 70.0° on the same circuits.

### 4.1 Junction leakage in situ

benches/vi_situ.sp holds the whole analog section at a mid-ramp node state, as benches/recip_situ.sp does, with an ammeter in R1 besides the one at ia. It sweeps from 125 to −40 °C at the corner's process and supply and prints the departure of Ia/V_PTAT from a line through 25 and 105 °C, split into R1 (the R1 current over V_PTAT, which holds R1's nonlinearity and the op-amp's offset) and the mirror (four times Ia over the R1 current). The sweep is then repeated with SWJUNCAP = 0 in the model copy of every vi_mirror device, and the change of the departure is the share of the junctions (leak_dev). The table below is from `signoff sim signoff/bertemp.toml vi_situ --corner tt,ss_cold,ff_hot --samples 0 -j 2 --out build/dev/vi_work/situ_1`.

| Departure (%) | tt | ss_cold | ff_hot |
|---|---|---|---|
| Ia/V_PTAT at −40 °C | −0.212 | −0.277 | −0.096 |
| Ia/V_PTAT at 125 °C | +0.005 | −0.031 | +0.045 |
| R1 part at −40 / 125 °C | −0.362 / −0.073 | −0.365 / −0.073 | −0.361 / −0.077 |
| mirror part at −40 / 125 °C | +0.159 / +0.080 | +0.093 / +0.043 | +0.279 / +0.125 |
| junction share at 125 °C | +0.002 | +0.0004 | +0.003 |

The largest junction currents at 125 °C are listed below in percent of the sink current (243, 217 and 275 nA). They are almost entirely the gate-edge component of the lv PMOS junctions, about 90 pA per µm of gate edge at tt and 0.9 V. The driver and the copy are drawn from one 2 µm unit, so their gate edges are in the 4:1 ratio of their currents, and the r1top and sinkin nodes sit within 35 mV of each other (0.32 and 0.29 to 0.33 V). The PMOS leakage therefore reaches Ia in the copy ratio and drops out. The NMOS sink junctions are below 0.006 % and the thick-oxide switches below 0.00001 %.

| Junction at 125 °C (% of Ia/4) | tt | ss_cold | ff_hot |
|---|---|---|---|
| xmdrvc drain (r1top) | 0.297 | 0.270 | 0.321 |
| xmcopyc drain (sinkin) | 0.075 | 0.066 | 0.083 |
| xmdrv drain (drvd) | 0.133 | 0.156 | 0.111 |
| xmcopy drain (copyd) | 0.033 | 0.039 | 0.028 |
| xmsoutc drain (ia) | 0.005 | 0.004 | 0.006 |
| xmsinc drain (sinkin) | 0.002 | 0.002 | 0.002 |

## 5 Open issues

In the whole section the supply moves Ia/4 by 0.06 to 0.08 %, about half of it through r1top (the op-amp's offset moving with the supply). The sink's ratio error of 0.1 to 0.7 % moves with temperature and adds curvature. It comes from the thin-oxide NMOS output conductance of the bottom devices, which is 0.47 % per 10 mV of Vds even at l = 16 µm.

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

**Hot-end term of the model fit.** The whole-chain model gave Ia/V_PTAT a leakage term of +0.36 % (k 46 K) at tt, +0.25 % (k 53 K) at ss_cold and +0.86 % (k 60 K) at ff_hot, and zeroing it moved the trimmed error at −40 °C by 0.7 to 1.8 °C. The in-situ bench shows no such leakage (section 4.1). The model's own fit (leaky_relative in bertemp/model.py) on the vi_situ sweep gives +0.33 %, +0.20 % and +0.80 % with every vi_mirror junction off, against +0.32 %, +0.20 % and +0.82 % with them on (sweeps written by `signoff sim build/dev/vi_work.toml vi_situ_dump vi_situ_nojunc_dump ... --out build/dev/vi_work/situ_dump`, fitted by build/dev/vi_work/fit_split.py). A quadratic alone fits Ia/V_PTAT to 0.030 %, 0.017 % and 0.040 %, and an exponential with k of 45 to 60 K over −40 to 125 °C is close to a cubic, so its coefficient trades against the linear and quadratic ones. Zeroing it alone therefore removes a slope and a curvature that the quadratic terms then lack. With Ia/V_PTAT refitted as a pure quadratic in the terms of build/dev/model_base (build/dev/vi_work/vi_refit.py, trimmed as bertemp.term_share trims), the trimmed error changes by +0.05 / −0.12 °C at tt, +0.03 / −0.07 °C at ss_cold and +0.08 / −0.18 °C at ff_hot (−40 / 125 °C), which bounds everything outside the quadratic. The same fit on the front sweep of `signoff sim signoff/bertemp.toml model --corner tt,ss_cold,ff_hot --samples 0 -j 2 --out build/dev/vi_work/model_1` gives +0.33 % (k 44.5), +0.22 % (k 50.5) and +0.84 % (k 60), with vi_mirror as in the repository. vi_mirror was left unchanged. The curvature that remains is the mirror's (section 4.1), which is the sink ratio's drift of section 5.

**Output cascodes that followed the supply.** The thin-oxide sink cascodes (w = 32 µm, l = 4 µm) gave a cascode gain of only about 70, because of their drain-induced barrier lowering. In the whole section ia follows vdda, so 0.24 V of supply moved the output bottom device's drain by 3.5 mV and Ia/4 by +0.18 % (benches/recip_situ.sp at 25 °C). That made Ib fall by 0.17 % and, at gain code 15, moved the code by about one LSB between the supply extremes, which the on-resistance of the tap tree happened to offset. Longer thin-oxide cascodes (l = 8 to 16 µm) and a higher vbn helped little (0.10 % at best). Thick-oxide cascodes of w = 8 µm, l = 1 µm, with vbn from a thick-oxide diode and the vbc bias sink xmnbc of the same flavour, brought the change to the 0.06 to 0.08 % above, and cut the wake-up from 5.9, 5.1 and 3.7 µs to 3.2, 4.4 and 2.3 µs. At w = 32 µm, l = 4 µm the thick-oxide cascodes woke in 9.8 µs, because their gate charge hangs on the 50 nA that charges vbn.

**Driver gate parked below vdda.** To shorten the op-amp's slew at wake-up, the driver gate was parked in sleep on the driver's own drain through a thick-oxide switch, which makes the driver a diode one threshold below vdda while the cascode holds it off. The op-amp's output load pulled the gate back to vdda before its first stage was up, so the settling time did not change, and the switch is not in use (doc/notes/opamp.md, section 6).
