# Real-number model

The model (`rtl/bertemp_model.sv`) puts the analog section's equations around the sequencer's own RTL, so its code is the sequencer's code. Its terms are fitted at each corner by `bertemp/model.py` from two block decks run in the same bench: `benches/model_front.sp` (the analog section with the ramp node held, swept over temperature and supply, and its wake-up) and `benches/model_ramp.sp` (bias, string, recip, ramp and comparator, with a bench Ia, at -40, 25 and 125 °C). The bench `bertemp/model_bench.py` then converts the whole chain on transistors at -40, 25 and 125 °C and compares the codes. Failures met while it was built are listed below, each with its cause and fix.

## 1 Model 1.2 % short of the transistors at tt

The first fit read the ramp as C·(Vth − step)/Ib and came out 7 counts short at every temperature. A conversion with the ramp and threshold nodes saved showed why. The comparator's input pair couples the moving ramp into the threshold tap, which rises 0.6 mV over the ramp, and kicks the tap by another 2 mV as the pair switches. The ramp also slows by 0.7 % in its last microseconds. The fix is a threshold shift, cmp_kick, measured within the ramp deck as the mid-ramp slope times the time to the crossing, less the tap voltage just before release. Taking it from one deck keeps the front deck's threshold and the ramp deck's coupling apart, so a mismatch sample does not mix the thresholds of two different random draws.

## 2 Leakage at ff, 125 °C

At ff_hot the model read 4 counts long at 125 °C. The translinear product Ia·Ib rises 1.6 % between 90 and 125 °C, and V_PTAT 1 %, which a quadratic in temperature missed by 0.8 %. Each fitted quantity is now a quadratic plus a leakage term that grows by e every k kelvin, with k taken from a grid. The worst residual of every fit at tt and ff_hot is then below 0.03 %, and the model agrees within 1 LSB at every corner.

## 3 PTAT generator found off

At ss, -40 °C both the DC sweep, started at -40 °C, and an operating point after the wake-up transient found the self-biased generator off, with V_PTAT at zero. The sweeps now run down from 125 °C, where the first point starts the loop, and the final charging current after wake-up is read from the last 5 µs of a 60 µs transient.

## 4 Current of an ideal source on the ramp capacitor

The ramp capacitor held directly by the source rang from step to step in trapezoidal integration, so meas integ and single samples of the current were wrong by half a percent while averages were right. A 10 kΩ resistor in series with the source damps it, and the wake-up figures are averages.

## 5 A term read as absolute

The first SystemVerilog model added the threshold unit's temperature coefficients as absolute values while the fit gives them relative to the unit at 25 °C. Codes at -40 and 125 °C came out on the clamps. `tests/test_model.py` now runs the compiled model against the Python form of the same equations at three temperatures, gains and offsets.

**Wake-up term after the sleep-state and wake-up changes.** The wake-up term is fitted again in every model bench run from the wake-up transient of benches/model_front.sp. In the clean-clone `.ci/run` of commit ba610d9 (a run that had not finished when this was written) it gave a lag of −0.28 ns (τ 2.9 µs) at ff_hot, +0.12 ns (τ 4.4 µs) at ss_cold and 0 at tt, where no τ can be fitted and the default of 1 µs stands, against a ramp of about 78 µs. model_agreement read 0, 0 and 1 LSB in the same run.
