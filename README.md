# Bertemp

Bertemp is a die-temperature sensor hard macro for power-management chips on
IHP SG13G2. It converts the die temperature to a 10-bit code of 0.5 °C per LSB
after a two-point trim (code = 2·T + 256), and sleeps between conversions. Two cascaded weak-inversion PTAT cells give a
voltage proportional to absolute temperature, an op-amp and an rppd resistor
turn it into a current, a translinear loop takes its reciprocal, and that
current charges a MIM capacitor until a comparator trips at a threshold set by
the reference current in a matched resistor. The ramp time is
C·(R2/R1)·V_PTAT/Iref, so it follows absolute temperature, and a SystemVerilog
sequencer counts it with an 8 MHz clock.

## 1 Block diagram

```
 iref ─► bias ──┬──────────────┬────────────────┬──────────────┐
                │ Ibias        │ Iref copies    │ Iref (Vth)   │ Ibias
 ptat_core ─vptat─► opamp ─gate─► vi_mirror ─ia (sunk)─► recip ─ib─► itc ─vramp,vth─► comparator ─trip─┐
                              rstring: R1 ─┘                 g[4:0] ─► rstring: R2 taps ─┘                 │
 en, start, clk, offset[9:0] ─────────────────────► bertemp_seq (SystemVerilog) ◄─────────────────────────┘
                                                    ├─ aen, ramp_rst ─► analog blocks
                                                    └─ code[9:0], done
```

## 2 Results

The table below gives each row of the specification with its figure from the
run named under it. Every figure is from transistor-level schematics of the
analog blocks with estimated wire loads, simulated in ngspice 45 on the kit's
models. No layout is drawn yet, so no figure is from an extracted layout.

| Row | Limit | Figure | Conditions | State |
|---|---|---|---|---|
| function_typical | 0.95 to 1.05 | 1.020 | tt | met |
| function_corners | 0.87 to 1.16 | 0.918 to 1.098 | tt, ss_cold, ff_hot | met |
| function_mismatch | 0.87 to 1.16 | 0.458 to 1.454 | tt, 8 samples | pending |
| error | ≤ 2.5 °C | 2.5 (tt), 3.5 (ss_cold), 6.5 (ff_hot) | 1.08 and 1.32 V, -40 / 25 / 125 °C | pending |
| error_tight (stretch) | ≤ 1.5 °C | 2.5 to 6.5 | as error | missed |
| resolution | ≤ 0.75 °C | 0.573 | tt, gain codes 0 to 31 | met |
| wakeup_settle | ≤ 20 µs | 5.5 to 7.5 | every corner, -40 and 125 °C | met |
| wakeup_first_code | ≤ 1 LSB | 0.000 | every corner, -40 and 125 °C | met |
| supply_sensitivity | ≤ 1 LSB | 0.70 to 0.80 | every corner, 25 °C | met |
| power | ≤ 30 µW | not measured, the kit-cell sequencer stalls the simulator | tt | pending |
| powerdown_current | ≤ 200 nA | 50.6 | ff_hot | met |
| opamp_phase_margin | ≥ 55° | 70.0 to 84.2 | every corner | met |
| ptat_startup | ≤ 5 µs | 3.36 to 4.64 | every corner | met |
| model_agreement | ≤ 2 LSB | not built | every corner | pending |
| error_model_mismatch (stretch) | ≤ 2.5 °C | not built | tt, 20 samples | pending |
| logic_bench, logic_reset | 0 failures | not built | | pending |
| flow_setup_slack, flow_hold_slack, flow_violations | ≥ 0 ns, 0 | not built | | pending |

The figures come from `signoff run signoff/bertemp.toml` on 2026-12-23,
the run of `.ci/run` recorded below (report in
`build/signoff/bertemp/report.json`).

A row marked pending is listed with its reason in `signoff/pending`, which CI
prints.

## 3 Running

Two commands do all the set-up on a fresh machine with the tools below.

| Command | What it does |
|---|---|
| `make convert` | builds the sequencer for d_cosim and runs one whole-chain conversion at the typical corner, printing the code and the gain ratio |
| `make test` | runs the Python tests, then `signoff run` on every configuration in `signoff/` |

`.ci/run` installs pytest, checks that the tools are present, runs
`make test` and prints `signoff/pending`.

The project needs these tools: `signoff` (the project's sign-off), ngspice 45
with XSPICE and d_cosim, Verilator, Yosys with read_slang, GNU make, a C++
compiler, Python 3 and the IHP SG13G2 kit under `$PDK_ROOT` (default
`/opt/pdk`). Only a last line of `SIGNOFF PASS` from `signoff run` is signed
off. `SIGNOFF OPEN` means that every failing item is on the pending list.

One whole-chain conversion at tt takes 24.4 s of CPU on one core (measured
here with `/usr/bin/time ngspice -b` on the deck that `signoff run` wrote for
convert at tt). The whole of `.ci/run` on a clean clone
took 29 minutes of wall time on this 8-core machine (73 minutes of CPU), most
of it the power bench, which runs 22 minutes on one core before it stalls.

## 4 Verification

The whole-chain benches run the analog blocks as transistors with the
sequencer in d_cosim (Verilator). Every signal between the sequencer and the
analog side passes a kit standard cell. The 8 MHz clock reaches no analog
block and is fed to the sequencer as a logic signal. With a kit cell
switching on every clock edge, the first 5 µs of the tt conversion took 33 s
of CPU, against 6 s without that cell, and a whole conversion with the logic
clock takes 24.4 s. The power bench keeps the real clock, through 500 Ω with
2 ns edges, into the synthesised sequencer on kit-cell transistors.

The benches are listed below.

| Bench | Rows | Method |
|---|---|---|
| `benches/convert.sp` | function_typical, function_corners, function_mismatch | one conversion at gain code 15 and a zero offset, N/(2·T_K) |
| `bertemp/error_bench.py` | error, error_tight | trim at 25 and 105 °C and 1.2 V, then convert at -40, 25 and 125 °C at the row's supply |
| `benches/resolution.sp` | resolution | ramp time to every tap at 20 and 30 °C, LSB in °C per gain code |
| `bertemp/wakeup_bench.py` | wakeup_settle, wakeup_first_code | charging current read from short ramps after enable, and the first code against a conversion after a 1,600-cycle wake |
| `benches/supply.sp` | supply_sensitivity | conversions at 1.08 and 1.32 V, ramp-time shift in LSB |
| `benches/power.sp` | power | 64 counting cycles with the synthesised sequencer on kit cells |
| `benches/powerdown.sp` | powerdown_current | analog supply current with en low, from a transient |
| `benches/opamp_pm.sp` | opamp_phase_margin | loop gain of the op-amp, driver, R1 and sink |
| `benches/startup.sp` | ptat_startup | PTAT output within 1 % after en and after a slow supply ramp |

The trim procedure is `bertemp/trim.py`. Its tests in `tests/test_trim.py`
feed codes of known parts, both temperature orders and faulty readings. The
planted fault `tests/faults/recip_switch_polarity.patch` drives a supply
switch with the wrong enable polarity and must fail the power-down row.

The simulator options differ from the defaults in two ways, set in
`signoff/bertemp.toml` with their reasons: trapezoidal integration and a
1 TΩ shunt on every node. The design failures met on the way are in
`doc/notes/`, and the review of the architecture is in
`doc/design_review.rst`.

## 5 Layout of the project

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block, `bertemp_analog.sp` and the macro `bertemp.sp` |
| `rtl/` | the sequencer and its d_cosim wrapper |
| `benches/` | ngspice decks and their shared includes |
| `bertemp/` | trim procedure, command benches, measurements, gate-netlist writer |
| `tests/` | Python tests and planted faults |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | design review and design notes |
