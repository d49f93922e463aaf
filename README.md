# Bertemp

Bertemp is a die-temperature sensor hard macro for power-management chips on
IHP SG13G2. It converts the die temperature to a 10-bit code of 0.5 °C per LSB
after a two-point trim (code = 2·T + 256, with a fixed bow correction below 25 °C), and sleeps between conversions. Two cascaded weak-inversion PTAT cells give a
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
run named under it. The PTAT generator with its start-up is drawn
(`layout/ptat_core.py`), and every whole-chain row simulates its extracted
netlist, with capacitance only. The other analog blocks are transistor-level
schematics with estimated wire loads. All runs are ngspice 45 on the kit's
models.

| Row | Limit | Figure | Conditions | Source | State |
|---|---|---|---|---|---|
| function_typical | 0.95 to 1.05 | 1.043 | tt, clock through its pin | extracted core | met |
| function_corners | 0.87 to 1.16 | 0.933 to 1.143 | tt, ss_cold, ff_hot | extracted core | met |
| function_mismatch | 0.87 to 1.16 | 1.0045 to 1.0817 | tt, 8 samples, clock through its pin | extracted core | met |
| error | ≤ 2.5 °C | 0.5 (tt), 1.0 (ss_cold), 2.0 (ff_hot) | 1.08 and 1.32 V, -40 / 25 / 125 °C | extracted core | met |
| error_tight (stretch) | ≤ 1.5 °C | 0.5 to 2.0; 2.0 at ff_hot, 1.32 V, 125 °C | as error | extracted core | missed |
| resolution | ≤ 0.75 °C | 0.588 | tt, gain codes 0 to 31 | extracted core | met |
| wakeup_settle | ≤ 20 µs | 7.47 to 9.47 | every corner, -40 and 125 °C | extracted core | met |
| wakeup_first_code | ≤ 1 LSB | 0 to 0.0016 | every corner, -40 and 125 °C | extracted core | met |
| supply_sensitivity | ≤ 1 LSB | 0.441 to 0.656 | every corner, 25 °C, gain codes 0 and 31 | extracted core | met |
| power | ≤ 30 µW | 12.69 | tt | extracted core, routed sequencer with parasitics and Liberty | met |
| powerdown_current | ≤ 200 nA | 47.8 | ff_hot | extracted core | met |
| opamp_phase_margin | ≥ 55° | 70.0 to 84.2 | every corner | schematic | met |
| ptat_startup | ≤ 5 µs | 2.92 to 3.58 | every corner | extracted core | met |
| ptat_startup_drawn (`signoff/ptat.toml`) | ≤ 5 µs | 2.92 to 3.58, DRC clean, LVS matched | every corner | extracted core | met |
| model_agreement | ≤ 2 LSB | 0 to 1 | every corner, -40, 0, 25, 105 and 125 °C | model against extracted core | met |
| error_model_mismatch (stretch) | ≤ 2.5 °C | 0.5 to 1.5, within the limit in 20 of 20 samples | tt, 20 samples, 5 °C steps | model | met |
| logic_bench | 0 failures | 0 of 26,275 checks | once | RTL in Icarus | met |
| logic_reset | 0 failures | 0 of 35,666 checks | once | RTL, and routed netlist with cell delays, in Icarus | met |
| flow_setup_slack | ≥ 0 ns | 95.887 | slow and fast Liberty, 5 % derate | routed sequencer | met |
| flow_hold_slack | ≥ 0 ns | 0.102 | slow and fast Liberty, 5 % derate | routed sequencer | met |
| flow_violations | 0 | 0 | after detailed routing | routed sequencer | met |

Every figure above comes from `signoff run signoff/bertemp.toml` and
`signoff run signoff/ptat.toml` in the clean-clone `.ci/run` of commit
d4836a9 on 2026-12-25 (2,771 s of wall time, with nothing else running), on
the drawn PTAT core of commit 7b3d00d. bertemp.toml printed SIGNOFF OPEN:
every row was met, and the one open item is the planted fault
recip_switch_polarity, a listed miss in `signoff/pending`. ptat.toml printed
SIGNOFF PASS. The stretch row error_tight gates nothing and is missed at
ff_hot, 1.32 V and 125 °C, and `signoff/pending` lists it. There the trim picked gain code 25 and offset
-314, and the reading is code 502 for a ramp of 101.86 µs (814.88 clock
periods), -2.0 °C. The ramp alone puts the reading 1.8 °C low, so the miss
does not come from rounding the code. The readings at every corner and
supply are in `doc/accuracy.md`, section 2. A row marked pending is listed
with its reason in `signoff/pending`, which CI prints. The mismatch
contributors, the trimmed residual by block and the noise estimate are in
`doc/accuracy.md`, the corner crossings in `doc/corner_crossings.md`.

The datasheet, with the pin table, the transfer function, timing, power and
the error curves, is `doc/datasheet.rst`.

The drawn core is pictured below (generated by `layout/render.py` from the
GDS that `make layout` draws).

![PTAT generator layout](doc/figures/ptat_core_layout.png)

## 3 Running

Two commands do all the set-up on a fresh machine with the tools below.

| Command | What it does |
|---|---|
| `make convert` | builds the sequencer for d_cosim, routes it and draws the PTAT core, then runs one whole-chain conversion at the typical corner, printing the code and the gain ratio |
| `make test` | runs the Python tests, then `signoff run` on every configuration in `signoff/` |

Further targets run work that is too long for CI and record its results.

| Command | What it does |
|---|---|
| `make crossings` | every block's testbench at the corner crossings, written to `doc/corner_crossings.md` |
| `make model-sweep` | the model's trimmed 5 °C sweep at tt, ss_cold and ff_hot, written to `doc/model_sweep.csv` |
| `make plots` | the datasheet's curves, from `doc/model_sweep.csv` and the last `make signoff` run |
| `make clock-check` | one conversion at each corner with the clock through its pin, against the logic clock |
| `make flow` | the sequencer's OpenROAD flow alone, in `build/flow/orfs`; `make convert` and `make test` build it too |

`.ci/run` installs pytest and NumPy, checks that the tools are present, runs
`make test` and prints `signoff/pending`. It then prints one line for each
step of `make test` with the result that it read from the log (the pytest
summary and each configuration's verdict), and the count of steps passed and
failed.

The project needs these tools: `signoff` (the project's sign-off), ngspice 45
with XSPICE and d_cosim, Verilator, Yosys with read_slang, Icarus Verilog,
OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME` (default
`/opt/orfs/flow`), OpenSTA (`sta`), KLayout with the kit's PCells, GNU make,
a C++ compiler, Python 3 with NumPy, and the IHP SG13G2 kit under
`$PDK_ROOT` (default `/opt/pdk`). `make plots` installs matplotlib. Only a
last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN`
means that every failing item is on the pending list.

One whole-chain conversion at tt takes 50.9 s of CPU on one core with the
extracted core (`/usr/bin/time ngspice -b` on the logic-clock deck that
`make clock-check` wrote at tt on commit 55a7cdb, with nothing else
running; it was 67.8 s on commit 1542029, with the first sequencer). The
whole of `.ci/run` on a clean clone of commit d4836a9, whose convert bench
takes the clock through its pin in nine conversions, took 2,771 s
(46.2 minutes) of wall time on this 8-core machine with nothing else
running. Before the convert bench took the clock through its pin it was
1,914 s for commit 55a7cdb, also with nothing else running.

## 4 Verification

The whole-chain benches run the analog blocks as transistors with the
sequencer in d_cosim (Verilator). Every signal between the sequencer and the
analog side passes a kit standard cell. The 8 MHz clock reaches no analog
block. In the convert bench at the typical supply, which gives
function_typical and the eight samples of function_mismatch, the clock is
fed through 500 Ω with 2 ns edges into the clock pin
(`benches/clock_pin.inc`). One such conversion takes 422 s of CPU instead of
50.9 s with the clock as a logic signal (`benches/clock_logic.inc`), so the
benches that convert many times (error, wakeup, supply, power, model) and the
convert runs at ss_cold and ff_hot keep the logic clock, and
`signoff/pending` lists them. `make clock-check` (`bertemp/clock_check.py`,
configuration `benches/clock.toml`) converts once with each clock at tt,
ss_cold and ff_hot; its figures are given in `signoff/pending`. The synthesised
sequencer on kit-cell transistors, with the real clock through 500 Ω and
2 ns edges, took 29 minutes of CPU for 30 µs and then stopped with a time
step too small at the clock pin (doc/notes/integration.md), so the power row
takes the sequencer's share from OpenSTA's report_power on the flow's routed
netlist, with its extracted parasitics and clock nets, and the switching
activity of a timed run of that netlist in Icarus over the same 64 counting
clocks, with 2 ns edges on every input.

The sequencer is synthesised once, by the OpenROAD flow that `make flow`
runs before sign-off. Its routed netlist is the only gate view: the reset
test, the power bench and the flow's timing bench read it, with the cell
delays that OpenSTA computes from its parasitics (`bertemp/gates.py`), and
each refuses it when it is older than the RTL or the flow's settings.

The benches are listed below.

| Bench | Rows | Method |
|---|---|---|
| `benches/convert.sp` | function_typical, function_corners, function_mismatch | one conversion at gain code 15 and a zero offset, N/(2·T_K), with the clock through its pin at 1.2 V |
| `bertemp/error_bench.py` | error, error_tight | trim at 25 and 105 °C and 1.2 V, then convert at -40, 25 and 125 °C at the row's supply |
| `benches/resolution.sp` | resolution | ramp time to every tap at 20 and 30 °C, LSB in °C per gain code |
| `bertemp/wakeup_bench.py` | wakeup_settle, wakeup_first_code | charging current read from short ramps after enable, and the first code against a conversion after a 1,600-cycle wake |
| `benches/supply.sp` | supply_sensitivity | conversions at 1.08 and 1.32 V, ramp-time shift in LSB |
| `bertemp/power_bench.py` | power | analog supply over 64 counting clocks of a whole-chain conversion, plus the routed sequencer in OpenSTA with its parasitics and the activity of the same clocks from `benches/power_activity.sv`; also the energy of one conversion, from the start pin to done |
| `benches/powerdown.sp` | powerdown_current | analog supply current with en low, from a transient |
| `benches/opamp_pm.sp` | opamp_phase_margin | loop gain of the op-amp, driver, R1 and sink |
| `benches/startup.sp` | ptat_startup, ptat_startup_drawn | PTAT output within 1 % after en and after a slow supply ramp |
| `benches/noise.sp` | none | noise of one conversion from .noise, an estimate (doc/accuracy.md) |
| `bertemp/model_bench.py` | model_agreement | fits the model's terms from `benches/model_front.sp` and `benches/model_ramp.sp` at the corner, then converts at -40, 25 and 125 °C on the model and on transistors (gain code 15, zero offset) |
| `bertemp/model_sweep.py` | error_model_mismatch | per-sample fit, trim and 5 °C sweep of the model |
| `bertemp/logic_bench.py seq_bench` | logic_bench | `benches/seq_bench.sv` in Icarus, every code against the ramp time it was given |
| `bertemp/logic_bench.py seq_reset` | logic_reset | `benches/seq_reset.sv` in Icarus, from unknown and random states, RTL and the routed netlist with its cell delays |
| `flow/run_flow.sh time` | flow_setup_slack, flow_hold_slack, flow_violations | the routed database of the kit's stock OpenROAD flow (`flow/run_flow.sh build`), timed by OpenROAD per Liberty corner with a 5 % derate |

The trim procedure is `bertemp/trim.py`. Its tests in `tests/test_trim.py`
feed codes of known parts, both temperature orders and faulty readings. The
trim readings of the error bench are the expected means of 16 conversions
(`doc/accuracy.md`, section 3).

The real-number model (`rtl/bertemp_model.sv`) keeps the sequencer's RTL and
replaces the analog section by its equations. Its terms are fitted by
`bertemp/model.py`, whose tests in `tests/test_model.py` fit data of known
terms, catch a doubled or sign-swapped term and refuse missing or garbled
block results, and run the compiled model against the same equations in
Python. The datasheet is `doc/datasheet.rst`.

The planted faults are listed below, each a patch that signoff applies to a
copy of the project.

| Patch | Slip | Caught by |
|---|---|---|
| `tests/faults/recip_switch_polarity.patch` | a supply switch of the reciprocal block driven by en instead of enb | not caught since the loop parks on ib_rcp1 (141.7 nA against 200 nA), a listed miss in `signoff/pending` |
| `tests/faults/bias_supply_polarity.patch` | the supply switch of the bias amplifiers driven by en instead of enb | powerdown_current |
| `tests/faults/gain_bus_reversed.patch` | the gain bus wired to the tap tree in reverse bit order | model_agreement |
| `tests/faults/ptat_centroid_source.patch` | one finger of the cell-1 pair on the wrong source net in the layout script | LVS of `signoff/ptat.toml` |
| `tests/faults/seq_offset_unsigned.patch` | the offset preload without sign extension | logic_bench |
| `tests/faults/seq_gate_preload.patch` | the clock gate of the top counter bits not opened by the offset preload | logic_bench |

The simulator options differ from the defaults in two ways, set in
`signoff/common/spice.toml` with their reasons: trapezoidal integration and a
1 TΩ shunt on every node. The design failures met on the way are in
`doc/notes/`, and the review of the architecture is in
`doc/design_review.rst`.

## 5 Layout of the project

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block, `bertemp_analog.sp` and the macro `bertemp.sp` |
| `rtl/` | the sequencer with its package and clock gate, its d_cosim wrapper and the real-number model |
| `benches/` | ngspice decks, their shared includes and the Icarus testbenches |
| `bertemp/` | trim procedure, command benches, measurements, model fit, routed-netlist simulation, plots |
| `tests/` | Python tests, their input cases and planted faults |
| `signoff/` | the configurations, the locked limits, the pending list, and in `common/` the blocks and simulator options that the configurations include |
| `layout/` | the drawing script of the PTAT generator and the picture script |
| `flow/` | the sequencer's OpenROAD flow script, its settings, constraints and clock-net step |
| `doc/` | datasheet, design review, accuracy budget, corner crossings, model sweep and design notes |
