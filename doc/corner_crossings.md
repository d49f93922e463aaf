# Corner crossings

## 1 Crossed corners

Every analog block is run at the corners where the device process and the passives or the supply and temperature extremes are crossed, beyond the three corners of the specification (tt, ss_cold and ff_hot). The crossings are listed below. ss_wcs_cold_lv holds the same settings as ss_cold, so its figures repeat that corner.

| Crossing | Devices | Passives (res, cap, hbt) | Temperature (°C) | vdda (V) |
|---|---|---|---|---|
| ss_wcs_cold_lv | ss | wcs | -40 | 1.08 |
| ff_bcs_hot_lv | ff | bcs | 125 | 1.08 |
| ss_bcs_cold | ss | bcs | -40 | 1.20 |
| ss_bcs_hot | ss | bcs | 125 | 1.20 |
| ff_wcs_cold | ff | wcs | -40 | 1.20 |
| ff_wcs_hot | ff | wcs | 125 | 1.20 |

## 2 Runs

`make crossings` runs the shortest bench of each block once at every crossing, with no mismatch, through benches/crossings.toml. The PTAT generator is its extracted drawn core, and the other blocks are schematics with estimated wire loads. That configuration is kept out of signoff/, so CI does not run it, and its rows only print figures. bertemp/crossings.py then collects each run's spec/values.csv into the tables of this section and section 3. The PTAT core is represented by benches/startup.sp, which carries the start-up row, and benches/ptat_core.sp was not run. The run of the target that made the figures below started at 18:38 UTC and ended at 18:56 UTC, while a CI run shared the machine, with two ngspice processes at a time.

The runs that made the crossing figures are listed below. The netlist hash is taken over the cell netlists that signoff wrote for the run, and identifies the circuit version that was simulated.

<!-- runs table, written by bertemp/crossings.py -->
| Bench | Command | Started (UTC) | Exit | Netlist SHA-256 |
|---|---|---|---|---|
| startup | `signoff sim benches/crossings.toml startup --corner ss_wcs_cold_lv,ff_bcs_hot_lv,ss_bcs_cold,ss_bcs_hot,ff_wcs_cold,ff_wcs_hot --out build/crossings/startup -j 2` | 2026-12-23T18:33:48Z | 0 | 5b0e99925156 |
| bias | `signoff sim benches/crossings.toml bias --corner ss_wcs_cold_lv,ff_bcs_hot_lv,ss_bcs_cold,ss_bcs_hot,ff_wcs_cold,ff_wcs_hot --out build/crossings/bias -j 2` | 2026-12-23T18:51:39Z | 0 | 81323b657f03 |
| opamp | `signoff sim benches/crossings.toml opamp --corner ss_wcs_cold_lv,ff_bcs_hot_lv,ss_bcs_cold,ss_bcs_hot,ff_wcs_cold,ff_wcs_hot --out build/crossings/opamp -j 2` | 2026-12-23T18:52:24Z | 0 | 02db600b07b2 |
| opamp_pm | `signoff sim benches/crossings.toml opamp_pm --corner ss_wcs_cold_lv,ff_bcs_hot_lv,ss_bcs_cold,ss_bcs_hot,ff_wcs_cold,ff_wcs_hot --out build/crossings/opamp_pm -j 2` | 2026-12-23T18:52:33Z | 0 | 649b405db74b |
| vi | `signoff sim benches/crossings.toml vi --corner ss_wcs_cold_lv,ff_bcs_hot_lv,ss_bcs_cold,ss_bcs_hot,ff_wcs_cold,ff_wcs_hot --out build/crossings/vi -j 2` | 2026-12-23T18:52:40Z | 0 | 649b405db74b |
| rstring | `signoff sim benches/crossings.toml rstring --corner ss_wcs_cold_lv,ff_bcs_hot_lv,ss_bcs_cold,ss_bcs_hot,ff_wcs_cold,ff_wcs_hot --out build/crossings/rstring -j 2` | 2026-12-23T18:53:24Z | 0 | 941c26240afd |
| recip | `signoff sim benches/crossings.toml recip --corner ss_wcs_cold_lv,ff_bcs_hot_lv,ss_bcs_cold,ss_bcs_hot,ff_wcs_cold,ff_wcs_hot --out build/crossings/recip -j 2` | 2026-12-23T18:53:27Z | 0 | 3e9fe0aa54fb |
| itc | `signoff sim benches/crossings.toml itc --corner ss_wcs_cold_lv,ff_bcs_hot_lv,ss_bcs_cold,ss_bcs_hot,ff_wcs_cold,ff_wcs_hot --out build/crossings/itc -j 2` | 2026-12-23T18:53:36Z | 0 | e6c051199479 |
| comparator | `signoff sim benches/crossings.toml comparator --corner ss_wcs_cold_lv,ff_bcs_hot_lv,ss_bcs_cold,ss_bcs_hot,ff_wcs_cold,ff_wcs_hot --out build/crossings/comparator -j 2` | 2026-12-23T18:53:54Z | 0 | 5dbf3922ad78 |
<!-- runs table, written by bertemp/crossings.py -->


## 3 Results

The figures at the six crossings are listed below. A figure outside its limit reads "misses", a settling time that equals the end of its window reads "window end, not settled", and a run or a measurement that failed is named in its cell.

<!-- crossings table, written by bertemp/crossings.py -->
| Figure | Unit | Limit | ss_wcs_cold_lv | ff_bcs_hot_lv | ss_bcs_cold | ss_bcs_hot | ff_wcs_cold | ff_wcs_hot |
|---|---|---|---|---|---|---|---|---|
| PTAT output within 1 % of final, worse of enable and supply ramp (startup.settle_us) | us | ≤ 5 | 4.673 | 3.223 | 4.044 | 3.379 | 4.682 | 4.628 |
| PTAT output after enable (startup.vfinal_en_mv) | mV |  | 182.2 | 323.9 | 183 | 316.2 | 189.4 | 322.7 |
| Op-amp bias current at 0.7 V (bias.i_opamp_na) | nA |  | 100 | 99.94 | 100.2 | 99.94 | 99.93 | 99.89 |
| First reciprocal bias current at 0.7 V (bias.i_rcp1_na) | nA |  | 49.61 | 49.88 | 49.64 | 49.74 | 49.7 | 49.86 |
| Op-amp bias change from 0.4 to 0.9 V (bias.vout_pct) | % | ≤ 0.05 | **0.1805 misses** | **0.1004 misses** | 0.01866 | 0.03127 | 0.008906 | **0.1045 misses** |
| Outputs within 0.5 % after enable (bias.settle_us) | us |  | 2.1 | 4.4 | 2.6 | 3.7 | 3.6 | 3.2 |
| Supply current, enabled (bias.idd_ua) | uA |  | 0.2814 | 0.6058 | 0.4223 | 0.5836 | 0.4427 | 0.573 |
| Input offset, closed loop (opamp.offset_mv) | mV |  | 0.1941 | 0.1614 | 0.157 | 0.1036 | 0.194 | 0.1717 |
| Unity-gain frequency, 200 fF load (opamp.ugf_khz) | kHz |  | 361.2 | 444.4 | 521 | 448.9 | 361.6 | 313.7 |
| Supply current, enabled (opamp.idd_ua) | uA |  | 1.387 | 1.434 | 1.39 | 1.412 | 1.424 | 1.436 |
| Supply current, asleep (opamp.sleep_na) | nA | ≤ 10 | 1.11 | **20.14 misses** | 1.233 | 6.739 | 1.293 | **20.77 misses** |
| Phase margin of op-amp, driver and R1 (opamp_pm.pm_deg) | deg | ≥ 55 | 84.2 | 69.87 | 78.88 | 69.79 | 84.24 | 76.63 |
| Loop crossover (opamp_pm.ugf_khz) | kHz |  | 488.4 | 576.6 | 693.3 | 589 | 489.3 | 415 |
| Loop gain at 10 Hz (opamp_pm.loop_gain_db) | dB |  | 72.34 | 69.88 | 73.87 | 73.36 | 70.58 | 68.8 |
| Charging current Ia (vi.ia_na) | nA |  | 131 | 267.9 | 160 | 267.4 | 131 | 219.2 |
| Ia against a quarter of the R1 current (vi.ia_ratio_pct) | % |  | 0.3029 | 1.21 | 0.3582 | 1.018 | 0.3063 | 1.089 |
| Worst sink ratio error, 0.4 V to vdd - 0.3 V (vi.sink_ratio_pct) | % | ≤ 0.1 | **0.3126 misses** | **1.329 misses** | **0.4337 misses** | **1.313 misses** | **0.3721 misses** | **1.357 misses** |
| Ia within 0.5 % after enable (vi.wake_us) | us | ≤ 20 | 5.068 | 4.343 | 5.415 | 5.242 | 3.732 | 3.734 |
| Supply current, enabled (vi.idd_ua) | uA |  | 2.237 | 2.978 | 2.393 | 2.943 | 2.304 | 2.742 |
| R1 (rstring.r1_kohm) | kohm |  | 354.3 | 298.7 | 290.3 | 298.7 | 354.3 | 364.8 |
| Threshold at gain code 0 (rstring.vth_g0_mv) | mV |  | 230.8 | 194.7 | 189.2 | 194.7 | 230.8 | 237.6 |
| R2 to R1 ratio error at gain code 31 (rstring.ratio_err_g31_pct) | % |  | -0.04758 | -0.03809 | -0.03617 | -0.0381 | -0.0441 | -0.04632 |
| Ramp current Ib (recip.ib_na) | nA |  | 18.15 | 10.56 | 18.23 | 10.54 | 18.28 | 10.6 |
| Product error of Ib against the sinks (recip.prod_err_pct) | % |  | 1.352 | -0.3855 | 1.376 | -0.5741 | 1.289 | -0.4132 |
| Ib within 0.5 % after enable (recip.settle_us) | us |  | 5.325 | 6.309 | 5.969 | 6.242 | 4.739 | 7.661 |
| Residual at -40 C after a line through 25 and 105 C (recip.resid_m40_c) | °C |  | 0.8494 | 0.7113 | 0.8397 | 0.8397 | 0.6459 | 0.6459 |
| Residual at 125 C after a line through 25 and 105 C (recip.resid_125_c) | °C |  | 0.7903 | -0.8149 | 0.753 | 0.753 | -0.9469 | -0.9469 |
| Ramp slope at 13.7 nA (itc.slope_mv_per_us) | mV/us |  | 3.098 | 3.771 | 3.776 | 3.773 | 3.098 | 3.094 |
| Threshold current into the string (itc.ith_na) | nA |  | 100.2 | 98.93 | 100.3 | 100.2 | 99.9 | 99.06 |
| Step on the ramp at reset release (itc.inj_uv) | uV |  | 21.45 | 28.2 | 28.94 | 24.88 | 28.99 | 25.45 |
| Reset switch leakage at 0.3 V (itc.leak_pa) | pA |  | 1.503 | 9.19 | 1.493 | 2.79 | 1.507 | 9.185 |
| Static offset (comparator.offset_mv) | mV |  | -0.0512 | -0.2409 | -0.1301 | -0.2383 | -0.0515 | -0.2535 |
| Delay at 3.4 mV/us (comparator.delay_us) | us | ≤ 1 | 0.8489 | 0.5283 | 0.8464 | 0.7087 | 0.8272 | 0.5227 |
| Supply current, enabled (comparator.idd_ua) | uA |  | 0.7058 | 0.7434 | 0.7094 | 0.717 | 0.7152 | 0.7469 |
| Supply current, asleep (comparator.isleep_na) | nA |  | 0.02687 | 5.717 | 0.04061 | 1.621 | 0.3442 | 6.347 |
<!-- crossings table, written by bertemp/crossings.py -->


## 4 Behaviour by block

Every block keeps working at every crossing, and no crossing misses a row of the specification. The figures at the specification corners are in the README and in each block's notes.

- **PTAT core.** The drawn core starts in 3.22 to 4.68 µs, against 3.89 to 4.67 µs at the specification corners. The slowest crossing is ff_wcs_cold (4.68 µs), 0.32 µs inside the 5 µs limit.
- **Bias.** The copies stay within 0.8 % of 100 nA and 50 nA and settle in 2.1 to 4.4 µs. Their change from 0.4 to 0.9 V reaches 0.10 to 0.18 % at ss_wcs_cold_lv, ff_bcs_hot_lv and ff_wcs_hot, above the 0.05 % of doc/notes/bias.md. The lowest voltage that a load gives a bias output in the chain is 0.53 V, where the copies hold within 0.1 % (doc/notes/bias.md).
- **Op-amp.** The phase margin of the op-amp loop stays between 69.8 and 84.2°. The sleep current with ff devices at 125 °C is 20.1 and 20.8 nA.
- **V-I converter.** Ia wakes within 3.7 to 5.4 µs. The sink ratio error is 0.31 to 1.36 %.
- **Resistor string.** The ratio error stays between -0.036 and -0.048 %.
- **Reciprocal block.** The product error spans -0.57 to 1.38 % and the block settles in 4.7 to 7.7 µs. The residual after a 25 and 105 °C line is 0.65 to 0.85 °C at -40 °C and -0.95 to 0.79 °C at 125 °C, the negative values with ff devices.
- **Integrator and threshold.** The threshold current stays within 1.1 % of 100 nA, and the reset switch leaks at most 9.2 pA.
- **Comparator.** The delay stays between 0.52 and 0.85 µs, below 1 µs.

## 5 Cases that miss a limit

The crossing cases that miss a limit of the block notes are listed below. None is a row of the specification, and each is missed at the specification corners too, apart from the bias output change, which the bias notes record at ss_cold and ff_hot.

| Block | Figure | Crossings | Value | Limit | Source |
|---|---|---|---|---|---|
| Bias | output change from 0.4 to 0.9 V (bias.vout_pct) | ss_wcs_cold_lv, ff_bcs_hot_lv, ff_wcs_hot | 0.18, 0.10, 0.10 % | 0.05 % | doc/notes/bias.md |
| Op-amp | sleep current (opamp.sleep_na) | ff_bcs_hot_lv, ff_wcs_hot | 20.1, 20.8 nA | 10 nA | doc/notes/opamp.md |
| V-I converter | worst sink ratio error (vi.sink_ratio_pct) | all six | 0.31 to 1.36 % | 0.1 % | doc/notes/vi_mirror.md |

The phase margin (at least 55°) and the start-up time (at most 5 µs) hold at every crossing.

## 6 Limitations of these runs

The runs use no mismatch, and only the PTAT core carries extracted wiring.
