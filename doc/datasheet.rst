=====================================
Bertemp die-temperature sensor macro
=====================================

IHP SG13G2, 1.08 to 1.32 V, -40 to 125 °C, 10-bit code at 0.5 °C per LSB
after trim.

1 Description
=============

Bertemp converts the die temperature to a 10-bit code for the thermal
shutdown and derating loop of a power-management chip. Two cascaded
weak-inversion PTAT cells, each a stacked pair of sg13_lv NMOS devices with
grounded bulks, give a voltage V_PTAT proportional to absolute temperature.
An op-amp, an rppd resistor R1 and a PMOS mirror turn it into Ia, a
weak-inversion translinear loop forms Ib = Iref²/Ia, and Ib charges a
cap_cmim capacitor until a comparator trips at the threshold Iref·R2. The
ramp time C·(R2/R1)·V_PTAT/Iref follows absolute temperature, and a
SystemVerilog sequencer counts it with the 8 MHz clock, starting from the
signed offset word. The analog section is switched off between conversions.

The block diagram is shown below.

.. code-block:: text

    iref ─► bias ──┬──────────────┬────────────────┬──────────────┐
                   │ Ibias        │ Iref copies    │ Iref (Vth)   │ Ibias
    ptat_core ─vptat─► opamp ─gate─► vi_mirror ─ia─► recip ─ib─► itc ─vramp,vth─► comparator ─trip─┐
                                 rstring: R1 ─┘            g[4:0] ─► rstring: R2 taps ─┘            │
    en, start, clk, offset[9:0] ──────────────────► bertemp_seq (SystemVerilog) ◄──────────────────┘
                                                    ├─ aen, ramp_rst ─► analog blocks
                                                    └─ code[9:0], done

2 Pins
======

The macro has the pins listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Direction
     - Function
   * - vdda, vddd
     - supply
     - Analog and sequencer supplies, 1.08 to 1.32 V, driven together.
   * - vss
     - ground
     - Common ground.
   * - en
     - input
     - Macro enable. Low resets the sequencer asynchronously and cuts every
       bias branch. en must be held low until both supplies are in range,
       and must never be tied high, because the sequencer is reset only by
       en. en low also recovers the sequencer after a stopped clock.
   * - start
     - input
     - A rising edge starts one conversion. It is synchronised by two
       flip-flops and ignored while a conversion runs.
   * - clk
     - input
     - 8 MHz counter clock.
   * - iref
     - input
     - 100 nA temperature-independent reference current into an NMOS diode,
       kept biased in sleep.
   * - gain[4:0]
     - input, static
     - Gain trim, the tap of R2, 0 to 31.
   * - offset[9:0]
     - input, static
     - Signed offset word, -512 to 511, preloaded into the counter at the
       end of the wake-up. It must not change during a conversion, because
       the time-out is counted from it.
   * - code[9:0]
     - output
     - Temperature code, valid while done is high, and 0 while done is low.
   * - done
     - output
     - High from the end of a conversion until the next start. done falls
       within three clock periods of a start edge, so a controller must see
       done low before it waits for done high, or it reads the previous code.

3 Transfer function and trim
============================

At the centre gain code g = 15 the raw count is about 2 counts per kelvin
(597 at 25 °C). The gain is (85 + g)/100, from 0.85 to 1.16 in steps of 1 %.
After trim the code is

    code = 2·T + 256,  T = code/2 − 128   (T in °C)

so one LSB is 0.5 °C and the range -40 to 125 °C spans codes 176 to 506.

The trim runs at 1.2 V on each part, with every reading the mean of 16
conversions:

1. Convert at 25 °C and at 105 °C with g = 31 and offset = -512, and take the
   slope s = (c105 − c25)/80 in counts per kelvin.
2. Set g = round(232/s − 85). A result outside 0 to 31 rejects the part.
3. Convert at 25 °C with that g and a zero offset, giving c25'.
4. Set offset = 306 − c25'. A result outside -512 to 511 rejects the part.

Readings may be taken in either temperature order. A missing or repeated
reading, codes that do not rise with temperature, or a code on a clamp (0 or
1023) rejects the part. The procedure is ``bertemp/trim.py``.

4 Electrical characteristics
============================

The table below gives every row of the specification with its limit, the
figure, whether the figure comes from the model, the schematic or the
extracted layout of the PTAT generator, and the run that made it. Every
transistor row of the whole chain simulates the extracted PTAT generator,
with capacitance only, and the other blocks as schematics with estimated
wire loads. Run A is ``signoff run signoff/bertemp.toml`` and run B
``signoff run signoff/ptat.toml``, both made by the clean-clone ``.ci/run``
of commit 55a7cdb on 2026-12-24, ngspice 45 on the kit's models. Every row
that does not read the sequencer's gates printed the same figure in the
clean-clone runs of commits df4d6ad, 01044c1 and e2e48a4.

.. list-table::
   :header-rows: 1
   :widths: 20 11 22 20 15 12

   * - Row
     - Limit
     - Figure
     - Conditions
     - Source
     - Run
   * - function_typical
     - 0.95 to 1.05
     - 1.016
     - tt
     - extracted core
     - A
   * - function_corners
     - 0.87 to 1.16
     - 0.923 to 1.094
     - tt, ss_cold, ff_hot
     - extracted core
     - A
   * - function_mismatch
     - 0.87 to 1.16
     - 0.981 to 1.090
     - tt, 8 samples
     - extracted core
     - A
   * - error
     - ≤ 2.5 °C
     - 2.5 (tt), 3.5 (ss_cold), 3.0 (ff_hot), not met
     - every corner at 1.08 and 1.32 V, read at -40, 25 and 125 °C
     - extracted core
     - A
   * - error_tight (stretch)
     - ≤ 1.5 °C
     - 2.5 to 3.5, missed
     - as error
     - extracted core
     - A
   * - resolution
     - ≤ 0.75 °C/LSB
     - 0.571
     - tt, 25 °C, gain codes 0 to 31
     - extracted core
     - A
   * - wakeup_settle
     - ≤ 20 µs
     - 7.5 to 15.5
     - every corner at -40 and 125 °C
     - extracted core
     - A
   * - wakeup_first_code
     - ≤ 1 LSB
     - 0 to 0.018
     - every corner at -40 and 125 °C
     - extracted core
     - A
   * - supply_sensitivity
     - ≤ 1 LSB
     - 0.70 to 0.83
     - every corner at 25 °C, 1.08 to 1.32 V
     - extracted core
     - A
   * - power
     - ≤ 30 µW
     - 11.78
     - tt, 25 °C, 1.2 V
     - extracted core, routed sequencer
     - A
   * - powerdown_current
     - ≤ 200 nA
     - 61.9
     - ff_hot
     - extracted core
     - A
   * - opamp_phase_margin
     - ≥ 55°
     - 70.0 to 84.2
     - every corner
     - schematic
     - A
   * - ptat_startup
     - ≤ 5 µs
     - 3.89 to 4.67
     - every corner, from en and a slow supply ramp
     - extracted core
     - A
   * - ptat_startup_drawn
     - ≤ 5 µs, DRC clean, LVS matched
     - 3.89 to 4.67, clean, matched
     - every corner
     - extracted core
     - B
   * - model_agreement
     - ≤ 2 LSB
     - 0 to 1
     - every corner, -40, 25 and 125 °C
     - model against extracted core
     - A
   * - error_model_mismatch (stretch)
     - ≤ 2.5 °C
     - 1.5 to 3.0, missed in 2 of 20 samples
     - tt, 20 samples, -40 to 125 °C in 5 °C steps
     - model
     - A
   * - logic_bench
     - 0 failures
     - 0 of 24,749 checks
     - once
     - RTL
     - A
   * - logic_reset
     - 0 failures
     - 0 of 35,666 checks
     - once
     - RTL, routed sequencer
     - A
   * - flow_setup_slack
     - ≥ 0 ns
     - 97.858
     - slow and fast Liberty, 5 % derate
     - routed sequencer
     - A
   * - flow_hold_slack
     - ≥ 0 ns
     - 0.105
     - slow and fast Liberty, 5 % derate
     - routed sequencer
     - A
   * - flow_violations
     - 0
     - 0
     - after detailed routing
     - routed sequencer
     - A

The error row is not met. Its attempts and the shares of each block are in
``doc/accuracy.md``. The stretch row error_tight gates nothing and is missed.

5 Timing
========

A conversion runs from the start edge as tabulated below, in periods of the
8 MHz clock. N is the raw ramp count, about 2 counts per kelvin of absolute
temperature at the trimmed gain.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Step
     - Clock periods
     - Note
   * - start edge to aen high
     - 3
     - two-flop synchroniser and edge detector
   * - wake-up, ramp held in reset
     - 160
     - 20 µs, the charging current settles within 0.5 % in 15.5 µs or less
   * - ramp, from release to the synchronised trip
     - N + 2
     - N of 470 to 820 over -40 to 125 °C at g = 15
   * - time-out of the ramp
     - 2,047
     - code then reads offset + 2,047, clamped to 1023
   * - done high to aen low
     - 1
     - code and done settle before the analog section is cut

A conversion therefore takes about 80 µs at -40 °C and 125 µs at 125 °C,
and at most 277 µs. done stays high until the next start edge.

6 Power
=======

During a conversion at tt, 25 °C and 1.2 V the macro draws 11.78 µW, split
as in the table below. The analog section's share is the supply of a
whole-chain transient averaged over 64 counting clocks. The sequencer's share
is OpenSTA's report_power on the routed netlist with its extracted parasitics
and clock nets, with the switching activity of a timed gate-level run of that
netlist over the same clocks.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Part
     - While counting (µW)
     - One conversion (nJ)
   * - analog section
     - 5.84
     - 0.564
   * - kit cells on the sequencer's pins
     - 0.003
     - 0.001
   * - sequencer flip-flops
     - 3.86
     -
   * - sequencer clock gates and the clock nets that they drive
     - 0.97
     -
   * - sequencer logic
     - 1.11
     -
   * - sequencer, total
     - 5.93
     - 0.572
   * - macro
     - 11.78
     - 1.137

One conversion at 25 °C takes 96.2 µs from the rise of start to done (the
wake-up of 160 clock periods and a ramp of 75.5 µs) and 1.14 nJ. The
conversion energy of the analog section is the supply charge of the same
transient over that interval, and that of the sequencer is its power from a
timed gate-level run of the whole interval, with the trip at the transistor
run's ramp time, times the interval. The sequencer's clock gates keep every
flip-flop but six still while counting (``doc/notes/sequencer.md``). With en
low the analog section draws 61.9 nA at ff, 125 °C and 1.32 V. These are the
power and powerdown_current rows of run A, and the energy figures are printed
by the power bench in the same run.

7 Layout
========

The PTAT generator with its start-up branch is drawn by ``layout/ptat_core.py``
on a 379.3 × 102.4 µm cell, with the matched pairs of each cell in common
centroid between dummies and the PMOS mirror fingers in one interdigitated
array. It is DRC clean and LVS matched in run B, and its extracted netlist
is used by every whole-chain row.

.. image:: figures/ptat_core_layout.png
   :width: 100%

The sequencer goes through the kit's stock OpenROAD flow by
``flow/run_flow.sh``: 283 cells, 24 of them flip-flops and 4 clock gates, on a
135 × 135 µm die, with no clock buffer, routed with no violation, with a
worst setup slack of 97.858 ns and a worst hold slack of 0.105 ns at the slow
and fast Liberty corners with a 5 % derate (run A). The other analog blocks
are not drawn.

8 Accuracy
==========

8.1 Error against temperature
-----------------------------

The curves below give the error after trim over -40 to 125 °C in 5 °C steps
on the real-number model at each corner, with the transistor readings of the
error row at -40, 25 and 125 °C and both supply extremes. The model curves
come from ``doc/model_sweep.csv``, written by ``make model-sweep`` on commit
1542029 on 2026-12-24 and written again byte for byte on commit 55a7cdb
(worst 2.5 °C at tt and 3.0 °C at ss_cold and ff_hot), and the points from
the error bench's logs of run A.
``bertemp/plots.py`` (``make plots``) draws both.

.. image:: figures/error_vs_temperature.png
   :width: 100%

.. image:: figures/code_vs_temperature.png
   :width: 100%

Every corner reads high at -40 °C, where the PTAT core's curvature and the
reciprocal loop's residual add, and at 125 °C the leakage of ff devices pulls
the code low. The shares of the blocks after a 25/105 °C trim are tabulated
below, from their own testbenches (``doc/accuracy.md``, section 2, with the
runs named there). Ranges span the tt, ss and ff devices.

.. list-table::
   :header-rows: 1
   :widths: 46 27 27

   * - Term
     - -40 °C
     - 125 °C
   * - PTAT core curvature, drawn core
     - 0.61 to 2.00 °C
     - 0.13 to 0.42 °C
   * - reciprocal loop residual
     - 0.64 to 0.85 °C
     - -0.91 to 0.79 °C
   * - comparator delay, tt
     - -0.18 °C
     - -0.04 °C
   * - threshold mirror, ff
     -
     - 0.09 °C
   * - quantisation of the final code
     - up to 0.5 °C
     - up to 0.5 °C
   * - noise of one conversion, estimate
     - 0.35 to 0.45 °C rms
     - 0.35 to 0.45 °C rms

8.2 Mismatch
------------

The gain spread of the whole chain is 3.5 % (sigma), mostly from the op-amp
offset (6 mV) and the vi_mirror sink ratio (1.8 %). The per-sample trim on
the model over 20 mismatch samples at tt (stretch row error_model_mismatch)
gives a worst error of 1.5 to 3.0 °C, beyond 2.5 °C in 2 of the 20 samples
(run A). The block decks of the model are separate ngspice
runs, so each draws its own mismatch: a sample's model is one draw of every
term, not one die.

8.3 Noise
---------

ngspice has no periodic noise analysis and its devices are silent in a
transient, so the noise of a conversion is an estimate from .noise
(``benches/noise.sp``): 0.67 LSB rms at tt and 0.86 LSB rms at ff_hot, about
0.35 to 0.45 °C rms. The ss_cold corner gave no figure. A trim reading, the
mean of 16 conversions, carries a quarter of this.

9 Real-number model
===================

``rtl/bertemp_model.sv`` models the analog section around the sequencer's own
RTL. Its ramp time is

    t_ramp = C·(Vth + kick)/Ib + delay + lag

with V_PTAT, the V-to-I gain, the translinear product and the threshold unit
each a quadratic in temperature plus a leakage term, Ia = V_PTAT·gm,
Ib = P/Ia and Vth = (85 + g)·unit + zero. kick is the swing that the ramp
makes past the static threshold (the comparator couples the ramp into the
tap), delay the comparator's delay and lag the time lost to a charging
current still settling at release. The terms are fitted at each corner from
the block decks ``benches/model_front.sp`` and ``benches/model_ramp.sp`` in
the same bench run, and every fitted term is printed as a figure of the model
bench. The model's code agrees with the transistors within 1 LSB at
-40, 25 and 125 °C at every corner (model_agreement, run A). Failures met
while it was built are in ``doc/notes/model.md``.
