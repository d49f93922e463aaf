# Accuracy budget

## 1 Gain spread from mismatch

The conversion gain goes as ib_vth·(R2/R1)·(vptat + Vos)/(ib_rcp1·ib_rcp2), times the copy ratios of vi_mirror, recip and the itc mirror, so every copy error and offset moves the gain one for one. The table gives each contributor's sigma of the gain. Each figure comes from 30 fixed-seed mismatch samples of the block's own testbench at tt (`signoff sim CONFIG BENCH --corner tt --samples 30`, with a sigma/mean row on the figure named), on the circuits of this release unless noted.

| Contributor | Bench figure | Sigma of the figure | Sigma of the gain |
|---|---|---|---|
| Bias copies ib_vth, ib_rcp1, ib_rcp2 | bias.i_vth_na, i_rcp1_na, i_rcp2_na | 0.28, 0.21, 0.23 % | 0.42 % |
| Op-amp offset | opamp.offset_mv | 6.01 mV | 2.51 % (against vptat of 239 mV) |
| V-to-I copy and sink | vi.ia_ratio_pct | 1.77 % | 1.77 % |
| Translinear loop | recip.loop_product | 1.06 % | 1.06 % |
| Threshold mirror | itc.mirror_ratio | 0.27 % | 0.27 % |
| Comparator offset | comparator.offset_mv | 2.16 mV | 0.87 % (against v(vth) of 249 mV) |
| R1 against R2 | rppd unit of 49 µm, 100 instances | 0.43 % a unit | 0.13 % (13 units in R1, about 100 in R2) |
| PTAT core | ptat_core.vptat_mv, drawn core, xm9 at l = 30 µm | 0.97 % | 0.97 % |
| Root sum | | | 3.5 % |

The whole chain gave a gain of 1.0045 to 1.0817 (mean 1.046, sample sigma 2.9 % of the mean) over the 8 samples of function_mismatch in `signoff run signoff/bertemp.toml` of the clean-clone `.ci/run` of commit d4836a9, which is met against 0.87 to 1.16. The design aim, that every corner's gain plus and minus three sigma stays inside the gain-trim reach of 0.85 to 1.16, is not met: with corners at 0.933 to 1.143 (function_corners, same run) and the budget's sigma of 3.5 %, the ends reach 0.83 and 1.26. The op-amp offset and the sink ratio of vi_mirror carry three quarters of the variance. A degenerated op-amp load reached 1.04 mV and a larger comparator pair 0.49 mV, but both broke the phase margin or the delay (doc/notes/opamp.md, doc/notes/comparator.md), so neither is in this release.

## 2 Trimmed residual

The error row is judged on the whole chain after the two-point trim at 25 and 105 °C (`bertemp.error_bench`). The shares that the block testbenches give are listed below, as residuals against a line through 25 and 105 °C. The PTAT core and comparator testbenches read only -40, 25 and 125 °C, so their residuals come from a parabola through those three points.

| Block | Figure | tt | ss process | ff process |
|---|---|---|---|---|
| recip | residual at -40 / 125 °C | 1.79 / -0.02 °C | 1.81 / 0.15 °C | 1.70 / -0.81 °C |
| itc mirror | residual at 125 °C | | | 0.09 °C |
| ptat_core (drawn), 1.08 and 1.32 V | residual at -40 / 125 °C | 1.04 to 1.09 / 0.22 °C | 0.61 to 0.64 / 0.13 °C | 1.96 to 2.00 / 0.42 °C |
| comparator | residual at -40 / 125 °C from its delay | -0.18 / -0.04 °C | | |

The recip figures come from benches/recip.sp (doc/notes/recip.md), the itc figure from benches/itc.sp, the PTAT figures from benches/ptat_core.sp on the drawn core at both supplies (`signoff sim` on the three corners with `--at vdd=1.08,1.32`), and the comparator delays of 0.84, 0.80 and 0.65 µs from benches/comparator.sp at tt (doc/notes/comparator.md). The PTAT core's own curvature is the largest share at -40 °C, about 1 °C at tt and 2 °C with ff devices. The leakage into every node of the loop and the ramp at ff, 125 °C is tabulated in doc/notes/recip.md and doc/notes/itc.md. The -3.3 °C that the reciprocal block gave at ff_hot was not leakage but the exp(-Vds/VT) terms of its diodes at 63 mV, and longer devices brought it to -0.9 °C.

### 2.1 Shares of the fitted terms

The model bench fits each factor of the ramp time (V_PTAT, the V-to-I gain, the translinear product Ia·Ib and the threshold unit) with a quadratic in T and a hot-end term a·exp((T − 125)/k). bertemp/term_share.py trims the model of one corner as the error bench trims the transistors and reads it at −40 and 125 °C at the corner's supply. A hot-end term trades against the linear and quadratic terms in the fit, so it is not zeroed alone. Instead each factor is replaced by its least-squares quadratic from −40 to 125 °C (its hot-end share), or by its least-squares line (its curvature share), and the part is trimmed again. The errors come from the expected code, without count truncation. The table below gives the shares in °C at −40 / 125 °C, with the gain code that each trim picked, for the terms of the model bench on commit d2f76ff (`python3 -m bertemp.term_share tt=LOG ss_cold=LOG ff_hot=LOG` on the three command.log files of `signoff sim signoff/bertemp.toml model --corner tt,ss_cold,ff_hot --samples 0`).

| Term | tt share at -40 / 125 °C | ss_cold share at -40 / 125 °C | ff_hot share at -40 / 125 °C |
|---|---|---|---|
| trimmed error, every term | +2.65 / +1.27 (code 9) | +2.61 / +3.17 (code 2) | +1.66 / -3.22 (code 21) |
| V_PTAT, hot end | -0.12 / +0.24 (code 9) | -0.08 / +0.13 (code 2) | -0.27 / +0.49 (code 21) |
| V-to-I gain, hot end | -0.04 / +0.12 (code 9) | -0.03 / +0.07 (code 2) | -0.07 / +0.18 (code 21) |
| translinear product, hot end | -0.00 / +0.01 (code 9) | -0.78 / +2.56 (code 1) | +2.32 / -4.39 (code 23) |
| threshold unit, hot end | -0.02 / +0.06 (code 9) | -0.07 / +0.18 (code 2) | -0.02 / +0.23 (code 21) |
| every hot end | -0.19 / +0.44 (code 9) | -1.46 / +2.43 (code 1) | +1.06 / -2.82 (code 22) |
| V_PTAT, curvature | +1.69 / -0.03 (code 10) | +0.79 / +0.80 (code 2) | +1.88 / +0.38 (code 22) |
| V-to-I gain, curvature | -0.16 / -0.29 (code 9) | -0.25 / -0.45 (code 2) | -0.02 / -0.03 (code 21) |
| translinear product, curvature | -0.03 / -0.05 (code 9) | +1.46 / -0.10 (code 2) | -3.75 / -1.72 (code 21) |
| threshold unit, curvature | +1.72 / +0.37 (code 10) | +0.88 / +1.16 (code 2) | +2.10 / +1.08 (code 22) |
| comparator kick and delay, curvature | -0.07 / -0.07 (code 9) | +2.09 / +0.66 (code 3) | -0.26 / -0.35 (code 21) |

The hot end of the translinear product carries +2.56 °C at 125 °C at ss_cold and −4.39 °C at ff_hot. It is a node condition of the whole chain, and the block bench does not reproduce it. benches/recip_situ.sp holds the whole analog section at a mid-ramp state and prints the drain junction leak of each loop device as a share of its channel current. At 125 °C the devices C and D leaked 4.3 to 5.7 % each (doc/notes/recip.md, section 5). Their leaks cancelled only at the Ia of the block bench, and in situ Ia moves by ±12 % with the R1 corner, so the loop factor departed from its 25 to 105 °C line by −0.53 % at ss_cold and +1.09 % at ff_hot at 125 °C. The other hot-end terms are small. benches/vi_situ.sp, benches/th_situ.sp and benches/ptat_situ.sp show no junction leak above 0.15 % in vi_mirror, the threshold path or the PTAT core (doc/notes/vi_mirror.md, itc.md and ptat_core.md), and their fitted hot-end terms stand in for curvature. At tt the error at −40 °C is curvature of V_PTAT and of the threshold unit, +1.7 °C each.

The reciprocal loop was rebuilt at one current density with 100 nA sinks, each drain leak under 1.2 % (doc/notes/recip.md). The same analysis on the circuits of this release, with the model bench of the clean-clone `.ci/run` of commit b6ae38c (and the bow correction below in the trimmed codes), gives the table below. That run simulated the drawn PTAT core from before commit 7b3d00d, and the table was not made again on the current core.

| Term | tt share at -40 / 125 °C | ss_cold share at -40 / 125 °C | ff_hot share at -40 / 125 °C |
|---|---|---|---|
| trimmed error, every term | -0.22 / +0.47 (code 13) | +0.01 / -0.38 (code 4) | -0.64 / -1.15 (code 25) |
| V_PTAT, hot end | -0.13 / +0.26 (code 13) | -0.09 / +0.13 (code 4) | -0.29 / +0.52 (code 25) |
| V-to-I gain, hot end | -0.04 / +0.10 (code 13) | -0.02 / +0.06 (code 4) | -0.06 / +0.17 (code 25) |
| translinear product, hot end | +0.25 / -0.58 (code 13) | +1.19 / -1.68 (code 5) | +1.24 / -2.46 (code 26) |
| threshold unit, hot end | -0.02 / +0.06 (code 13) | -0.08 / +0.18 (code 4) | -0.02 / +0.23 (code 25) |
| every hot end | +0.06 / -0.16 (code 13) | +1.01 / -1.31 (code 5) | +0.86 / -1.52 (code 26) |
| V_PTAT, curvature | +0.54 / +0.53 (code 13) | +1.19 / -0.63 (code 5) | +1.87 / +0.37 (code 26) |
| V-to-I gain, curvature | -1.54 / +0.10 (code 12) | -0.84 / -1.09 (code 4) | -0.21 / -0.37 (code 25) |
| translinear product, curvature | +1.63 / +0.33 (code 14) | +2.39 / +1.22 (code 6) | -0.46 / -0.75 (code 26) |
| threshold unit, curvature | +1.65 / +0.36 (code 14) | +1.30 / -0.25 (code 5) | +2.07 / +1.08 (code 26) |
| comparator kick and delay, curvature | -0.03 / -0.01 (code 13) | +0.04 / +0.08 (code 4) | -0.15 / -0.17 (code 25) |

With the sequencer's correction the model reads −0.22 / +0.47, +0.01 / −0.38 and −0.64 / −1.15 °C at −40 / 125 °C. The translinear product now carries a cold-side curvature from its common inversion coefficient (−0.9 to −1.1 % at −40 °C in situ), and its least-squares quadratic no longer separates that curvature from the hot end, so its two shares trade against each other. Its in-situ departure at 125 °C is −0.01, −0.12 and +0.59 % (doc/notes/recip.md, section 5). The table for commit d2f76ff above was made with `--uncorrected`, because that release had no bow correction.

Before the correction, what remained was a bow common to every corner, +2.4 to +2.7 °C at −40 °C (model bench on the loop of this release). The sequencer subtracts round(1.3e-4·(306 − c)·(466 − c)) from every code c below 306 (bertemp/bow.py), which is 5 codes at −40 °C. Codes from 306 up are not corrected, because the corners part above 105 °C.

The attempts on the error row, each from `signoff run signoff/bertemp.toml`, are listed below with the worst trimmed error at tt, ss_cold and ff_hot.

| Attempt | tt | ss_cold | ff_hot |
|---|---|---|---|
| First whole chain, schematic core | 2.5 °C | 3.5 °C | 6.5 °C |
| Translinear devices at L = 5 µm, matched bias, drawn core with xr1 at 310 kΩ and xm9 at l = 30 µm | 5.5 °C | 8.5 °C | 2.0 to 2.5 °C |
| The same with xm9 at l = 20 µm (commit d2f76ff) | 2.5 °C | 3.5 °C | 3.0 °C |
| Loop at one density with 100 nA sinks, bow correction, thick-oxide sink cascodes, wider tap tree and reset switch (commit b6ae38c) | 0.5 °C | 1.0 °C | 1.5 °C |
| The same with the reworked drawn PTAT core of commit 7b3d00d (clean-clone `.ci/run` of commit d4836a9) | 0.5 °C | 1.0 °C | 2.0 °C |

The error row is met at every corner and both supplies, with 20 % margin at ff_hot. The stretch row error_tight (1.5 °C) is missed at ff_hot, 1.32 V and 125 °C. In the run of d4836a9 the readings at −40, 25 and 125 °C are 0 / 0 / +0.5 °C at tt at both 1.08 and 1.32 V, +0.5 / 0 / 0 and +1.0 / +0.5 / +0.5 °C at ss_cold (1.08 and 1.32 V), and −1.0 / −0.5 / −1.5 and −0.5 / 0 / −2.0 °C at ff_hot, in steps of one LSB (0.5 °C). The trims picked gain codes 13, 4 and 25 and offsets −304, −293 and −314. At ff_hot, 1.32 V and 125 °C the code is 502 for a ramp of 101.86 µs (814.88 clock periods); the expected mean code of that ramp is 502.4, 1.8 °C low, so the miss does not come from rounding the code. Before the bow correction an error bench run of the new loop, with the thin-oxide sink cascodes and the narrow reset switch, read up to +2.0 °C at −40 °C and 1.32 V.

The real-number model's trimmed sweep in 5 °C steps (`doc/model_sweep.csv`, from `make model-sweep` in the clone of the clean-clone `.ci/run` of commit d4836a9, after that run, the model fitted at each corner and read at the corner's own supply) shows the shape of the error between the three transistor readings. It stays within one LSB of zero at tt, reads −1.0 °C from 55 to 85 °C at ss_cold, and reads −1.0 °C at 125 °C at ff_hot, a worst of 0.5, 1.0 and 1.0 °C.

The sweep that `make model-sweep` wrote on commit 1542029, before the translinear loop was rebuilt and the bow correction added (commit b6ae38c), was a convex bow at tt and ss_cold, +2.5 °C at -40 °C, -0.5 to -1.5 °C between 50 and 95 °C and +1.5 to +3.0 °C at 125 °C. A residual a·(T − 25)·(T − 105) with a = 2.7e-4 per kelvin fits the tt bow below 110 °C, which is a relative curvature of about 9e-7 per K² in the raw count. Taken from the model's fitted terms at tt (model bench of the clean-clone `.ci/run` of commit df4d6ad), as the second-order coefficient of a parabola through the logarithm of each factor from -40 to 105 °C, the threshold unit carries 5.2e-7 per K², V_PTAT over absolute temperature 3.4e-7, the V-to-I gain -2.2e-7 and the reciprocal of the translinear product -0.3e-7, 6.1e-7 in all. The bow's coefficient is read from codes in 0.5 °C steps, so the two figures agree only to about a third. Above 110 °C the leakage terms take over, upward with ss devices and downward with ff devices (-3.0 °C at 125 °C).

## 3 Trim readings

Production averages 16 conversions for each trim reading. A transient is noiseless, so 16 conversions of the testbench would give one code 16 times. The error bench therefore takes the expected value of the mean, which is the preload plus the ramp time in clock periods plus the sequencer's count latency of two clocks less half a clock (`Conversion.mean_code` in bertemp/chain.py). The readings after trim, at -40, 25 and 125 °C, stay single codes. The pin codes below 306 carry the bow correction, so the trim takes every reading back to the counter's raw code first (`trim.raw_code`, the inverse of the correction, which is strictly monotonic), and the error bench gives the expected mean of the pin codes (`bow.pin_mean`). A gain code outside 0 to 31 fails the trim with an error, as an offset outside -512 to 511 does.

## 4 Noise of one conversion

ngspice has no periodic noise analysis, and its devices are silent in transient, so the noise of one conversion is an estimate from .noise, made by benches/noise.sp with the analog section held in its counting state. The ramp node is held by a source at the threshold. The charging current's noise is weighted by the ramp's window |sin(πfT)/(πf)|² from 10 Hz to 100 MHz. The comparator's noise, with that of the threshold string, is read at the first-stage output at its balance point and referred to the ramp through the stage's DC gain. Both are turned into clock periods through the ramp slope.

| Figure | tt | ff_hot |
|---|---|---|
| Charging current (nA) | 13.44 | 9.11 |
| Ramp time (µs) | 75.2 | 91.2 |
| Charge noise (fC rms) | 0.91 | 0.68 |
| Comparator and threshold noise (µV rms) | 162 | 194 |
| From the current (LSB rms) | 0.54 | 0.59 |
| From the comparator (LSB rms) | 0.39 | 0.62 |
| One conversion (LSB rms) | 0.67 | 0.86 |

The figures come from `signoff sim signoff/bertemp.toml noise --corner tt,ss_cold,ff_hot --samples 0` on the circuit of commit 8164631, before the translinear loop was rebuilt and the PTAT core reworked, and the bench has not been run again since. At ss_cold the bench found no balance point of the first stage within 50 mV of the threshold and stopped, so that corner has no figure. An earlier run of the same bench, before the last PTAT change, gave 0.64 LSB from the current at ss_cold, with a comparator term that was not credible (a first-stage gain of 6,100 against 54 at tt). One conversion thus carries about 0.35 to 0.45 °C rms. Averaged over 16 conversions, each trim reading carries a quarter of that, about 0.1 °C rms, which moves the trimmed line by up to 0.3 °C (3 sigma) at -40 °C. The single readings after trim carry the full 0.35 to 0.45 °C rms on top of the figures of the error row.

## 5 Gain-trim reach

The gain code that the trim picks for the nominal part of each corner, and the spread of the code over mismatch, are listed below. The corner codes come from the error bench, and the spread from the 20 fixed-seed mismatch samples of the model at tt (bench model_mismatch, which fits the model to each sample's block benches and trims it). Both are from the clean-clone `.ci/run` of commit d4836a9. The spread is taken as the same at every corner.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| nominal gain code | 13 | 4 | 25 |
| sample sigma of the code over mismatch (20 samples at tt) | 1.93 | 1.93 | 1.93 |
| code minus 3 sigma / plus 3 sigma | 7.2 / 18.8 | −1.8 / 9.8 | 19.2 / 30.8 |

The 20 samples at tt picked codes 9 to 17 (mean 12.85). The ramp capacitor was sized for tt at 14 and the corners at 5 and 26, but the release picks one code lower at every corner, so the ss_cold part at three sigma of slope mismatch reaches −1.8, outside the reach, while ff_hot keeps 0.2 code of room. The aim of three sigma inside the reach at every corner is therefore missed by 1.8 codes at ss_cold. The nominal codes span 21 codes across the corners, so the reach of 0 to 31 leaves 10 codes for mismatch, 5.2 sigma against the 6 sigma that the aim needs: no shift of the ramp capacitor meets it at this spread. In the clean-clone run of commit b6ae38c, on the earlier drawn PTAT core, the spread was 1.38 codes (codes 10 to 16).

