=============
Design review
=============

The architecture was reviewed before design work against the requirements
alone. Each case below was worked through the architecture at its worst
corner, with real loads, and the architecture was changed where it failed.
The table gives the case, its severity, the fix, and the row or test that
covers it.
Rows named here are specification rows of ``signoff/bertemp.toml``. A row that
is not met yet stands in ``signoff/pending`` with its best figure.

.. list-table:: Review findings
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The R1 driver adds gm·R1 = V_PTAT/(n·VT), about 7, of loop gain, so a
       stable loop leaves the op-amp a UGB of 28 to 70 kHz. A weak-inversion
       pair then slews 9 to 30 mV/µs and needs 12 to 50 µs to pull the driver
       gate down from vdda at wake. The Miller zero also sits near crossover.
     - Serious
     - Source degeneration of the driver and its copy (6 and 24 Ru) cuts the
       driver gain to about 1.7. The op-amp input pair is degenerated so it
       slews fast for its bandwidth, and a nulling resistor moves the zero.
     - ``wakeup_settle``, ``wakeup_first_code`` at -40 and 125 °C,
       ``opamp_phase_margin``
   * - R2
     - The serial wake-up sum was 22 to 30 µs: the reciprocal node's time
       constant with n·VT, a recharged iref pin and a 10 µs start-up allowance.
     - Serious
     - The iref diode stays biased in sleep and only its copies are cut, the
       reciprocal's slow node is held to τ ≤ 1 µs at 125 °C, and start-up is
       held to 5 µs.
     - ``wakeup_settle``, ``ptat_startup``
   * - R3
     - An uncascoded driver of R1 sees Vsd = vdda − V_PTAT while its copy does
       not, so the copy ratio moves 1.2 % (7 LSB) across the supply.
     - Serious
     - Driver and copy are cascoded from one bias so their Vds match.
     - ``supply_sensitivity``
   * - R4
     - Ia arrived as a sourced current, but the PMOS translinear loop needs it
       sunk, otherwise the loop's source node would sit above vdda.
     - Serious
     - A cascoded 1:1 NMOS sink after the copy pulls Ia/4 from the loop.
     - ``function_typical``, ``supply_sensitivity``
   * - R5
     - At an inversion coefficient of 0.1 the loop devices leave the
       exponential law by IC·n·VT, which follows Ia, so the code bends and
       reads 0.8 to 2.4 °C high at -40 °C after trim.
     - Serious
     - The loop runs at Ia/4 with 100 nA sinks, every device at one current
       density, at an inversion coefficient of about 0.05 at 125 °C
       (L = 4 µm). The loop factor then departs by -0.9 to -1.1 % at
       -40 °C in situ, a curvature common to every corner, which the
       sequencer's bow correction takes out (case V1). The plan's
       IC ≤ 0.01 would have needed L below 1 µm and given up matching area.
     - ``error``, the reciprocal's own bench (``benches/recip.sp``) and
       ``benches/recip_situ.sp``
   * - R6
     - The error budget summed to 2.52 °C and was judged at the wrong end.
       Reading the slope at g = 31 with a formula written for g = 15 would
       pick a gain 16 % low, about 14 °C at 125 °C. The error row left ff at
       1.08 V and ss at 1.32 V unrun.
     - Serious
     - The trim reads at g = 31 with offset −512 and picks
       g = round(232/s − 85). Both ends are budgeted, and the error row runs
       every corner at 1.08 and 1.32 V.
     - ``error`` at both supplies, ``tests/test_trim.py``
   * - R7
     - The sequencer's power was understated about six times against the
       kit's Liberty.
     - Minor
     - Budgeted from Liberty. The code pins are held low until done so they
       do not toggle while counting.
     - ``power``
   * - R8
     - A CI run would hold about 129 whole-chain conversions.
     - Minor
     - The error bench trims once a run, the wake-up rows run at -40 and
       125 °C only, and planted faults aim at short rows.
     - CI wall time recorded in the README
   * - R9
     - 4 pF gave 1.95 counts/K and put ff_hot within 1 % of the trim floor.
     - Minor
     - The capacitor was sized on the whole chain: four cap_cmim units of
       25.73 µm square, about 3.97 pF, put tt at 1.02 of 2 counts/K.
     - ``function_typical``, ``function_corners``
   * - R10
     - Vds ≥ 100 mV leaves exp(−Vds/VT) at 5.4 % at 125 °C in a sensing
       device, about 1 °C at -40 °C after trim.
     - Minor
     - Vds ≥ 200 mV, or equal Vds within each pair.
     - ``error``
   * - R11
     - The reset switch's charge injection follows vdda, about 0.35 count
       across the supply range.
     - Minor
     - Thick-oxide or dummy-compensated reset switch, with its own share of
       the supply budget.
     - ``supply_sensitivity``
   * - R12
     - An 11-bit accumulator wraps at the offset extremes (offset +511 and
       N = 600 reads −937).
     - Minor
     - A 13-bit counter preloaded with the offset, a time-out at
       offset + 2047 and a clamp to 0 and 1023 at the output. (The first
       RTL had an 11-bit elapsed counter beside a 13-bit accumulator.)
     - ``logic_bench`` at offsets −512 and +511 with N from 0 to 2,047
   * - R13
     - Unused state codes, an asynchronous reset release and no recovery from
       a stopped clock.
     - Minor
     - Every state code is used and a default returns to IDLE, aen is a
       register set in WAKE and COUNT (held one clock into DONE so the code
       settles before the bias is cut), en is released synchronously, and en
       low recovers a stopped clock.
     - ``logic_reset``, ``logic_bench``

A second reading of the architecture against the specification found the
cases below. They are entered as they held for the architecture, with the
state of each.

.. list-table:: Second review
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Noise is missing from the error budget. Shot noise of the loop devices
       over a 75 µs ramp is about 0.05 % rms of the count, and the slope comes
       from two single readings, about 1.1 °C at three sigma before mirror and
       flicker noise. Transient devices are silent in ngspice, so no row sees
       it.
     - Serious
     - Average at least 16 conversions for each trim reading, keeping the
       fraction (the trim procedure accepts lists of codes), and add a noise
       term estimated from .noise to the budget. The estimate is 0.67 to
       0.86 LSB rms a conversion (``doc/accuracy.md``, section 4).
     - ``benches/noise.sp``, ``tests/test_trim.py`` for the averaged
       readings
   * - S2
     - The first-code row can pass by comparing two identical wake-ups: every
       conversion starts from sleep, so a later conversion is no settled
       reference.
     - Serious
     - The settled code comes from a conversion of the same netlist whose
       wake phase is 1,600 cycles, from the same RTL built with
       WAKE_CYCLES = 1600.
     - ``wakeup_first_code``
   * - S3
     - done stays high for up to three clocks after start, so a controller that
       waits for done high right after start reads the previous code.
     - Minor
     - The pin table states that done falls within three clocks of start
       and must be seen low before the next high is taken. The logic
       testbench checks that sequence on every conversion started from DONE.
     - ``logic_bench``, datasheet section 2
   * - S4
     - With en tied high the sequencer is never reset and can power up in DONE
       with a false code.
     - Minor
     - The pin table states that en must be held low until both supplies
       are in range and must never be tied high.
     - ``logic_reset``, datasheet section 2

The corner, mismatch and layout work found the cases below. The new bias
block was read against the specification and the architecture by a reviewer
who had no part in it, and its cases are T5 to T7.

.. list-table:: Corners, mismatch and layout
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - Weak-inversion bias copies of 2 µm² spread the gain by 12 to 21 %
       (sigma), so the chain left the gain-trim reach of 0.87 to 1.16 over
       eight samples (0.46 to 1.45).
     - Serious
     - Degenerated strong-inversion bias units (0.2 to 0.3 % a copy), longer
       translinear devices and a longer threshold mirror. The op-amp offset
       (6 mV) and the vi_mirror sink ratio (1.8 %) still leave a gain sigma
       of 3.5 %, so three sigma at the corner ends is outside the reach
       (doc/accuracy.md).
     - ``function_mismatch``
   * - T2
     - Single integer trim readings and a 1 % gain step took half of the
       error budget at tt.
     - Serious
     - The trim readings are the expected means of 16 conversions, and a
       gain code outside 0 to 31 fails the trim.
     - ``error``, ``tests/test_trim.py``, ``tests/test_chain.py``
   * - T3
     - At ff the chain read -6.5 °C at 125 °C after trim. The translinear
       diodes sat at 63 mV Vsd, where their exp(-Vds/VT) terms cancel only at
       one temperature. Junction leakage was balanced already.
     - Serious
     - Translinear devices of L = 5 µm, which leave -0.9 °C in the block.
     - ``error``
   * - T4
     - The synthesised sequencer on kit-cell transistors stalls ngspice at a
       clock edge, at nodes that a resistor drives into kit-cell gates, and
       30 µs of it take 29 minutes of CPU.
     - Serious
     - The analog section and the pin cells are simulated in a whole-chain
       conversion. The sequencer's power comes from OpenSTA with its
       switching activity in Icarus over the same 64 clocks (on the routed
       netlist since case U1).
     - ``power``
   * - T5
     - In sleep the reciprocal block parked ib_rcp1 and ib_rcp2 at vss, and
       the itc block parked ib_vth there. Each of the three output cascodes
       then passed 22 nA of the pin current at ff, 125 °C through the unit
       source holders, so the reference slept 72 mV low and recovered at wake
       with its own 3 µs time constant. Wake-up took 15.47 µs at 125 °C at
       tt, ss and ff.
     - Serious
     - In sleep xp4 to xp6 short the three cascodes, the reciprocal block
       parks every loop node on ib_rcp1 instead of vss, and neither itc nor
       vi_mirror clamps its end of those nets. The pins then sit at the unit
       source level (0.13 to 0.16 V), no loop or cascode device has a
       drain-source voltage, and the reference sleeps 1.7 mV above its
       active level at ff, 125 °C.
     - ``wakeup_settle``, ``powerdown_current``, in the clean-clone
       ``.ci/run`` named in section 2 of the README
   * - T6
     - The bias units run 2 VT above their resistors at ff, 125 °C, and the
       amplifier current follows vdda through 1.5 MΩ. The gain factor then
       moves 0.09 % from 1.08 to 1.2 V (0.35 °C), and the 100 nA to 50 nA
       ratio drifts 0.4 % from -40 to 125 °C (0.3 °C after trim).
     - Minor
     - Feed the amplifiers from a current copy and build the 100 nA outputs
       as two stacked pairs. Not applied yet.
     - ``error``
   * - T7
     - The 50 nA cascode loops of the bias block have 49° of phase margin at
       tt, and their gates carry 3 fF where the notes asked for 6 fF.
     - Minor
     - Not applied yet. No ringing is seen in the wake-up benches.
     - ``wakeup_settle``
   * - T8
     - The drawn PTAT core, with 80 to 140 fF of wiring on its loop nodes,
       started in 6.0 to 7.7 µs.
     - Serious
     - Stripes strapped on Metal1, a shorter channel for the cell-2 nodes,
       and 45 % more loop current (xr1 of 310 kΩ). xm9 was shortened to
       20 µm, because at 30 µm the larger current made vptat move 0.8 %
       over the supply at 125 °C.
     - ``ptat_startup_drawn``, ``ptat_startup``, ``error``

A reading of the power row and of the project's own checks found the cases
below. Each is closed by the clean-clone ``.ci/run`` of commit 55a7cdb on
2026-12-24.

.. list-table:: Power and checks
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - The power row was met on the unplaced Yosys netlist of the sequencer
       (19.0 µW), with no clock tree and no wire load. The routed netlist
       with its parasitics and clock tree drew 25.1 µW, which put the macro
       at about 30.9 µW, over the row.
     - Serious
     - The power bench times the flow's routed netlist with its SPEF and
       clock tree, with the activity of a timed gate-level run of that
       netlist. The sequencer was redesigned for power (one counter, four
       clock gates, no clock tree) and draws 5.93 µW routed, the macro
       11.78 µW.
     - ``power``, in the clean-clone ``.ci/run`` of commit 55a7cdb
   * - U2
     - Two synthesis paths. The Makefile's own Yosys netlist fed the reset
       test and the power bench, while the flow synthesised the RTL again, so
       the gate view that was tested was not the one that was routed.
     - Minor
     - The flow's routed netlist is the only gate view, built once by
       ``make flow``. The Makefile's synthesis and its SPICE writer are gone.
     - ``logic_reset``, ``power``, ``flow_*``, in the same run
   * - U3
     - 19 hold-delay cells on the offset, start, trip and en inputs, which
       the constraints timed against the clock with a zero minimum input
       delay, so the clock tree's insertion delay showed as hold violations.
     - Minor
     - The offset is static and the other three are synchronised, so they
       are false paths. Three hold cells remain, between synchroniser stages
       (``doc/notes/sequencer.md``, section 4).
     - ``flow_hold_slack``, ``flow_violations``, in the same run
   * - U4
     - ``.ci/run`` printed "ci: 2 passed, 0 failed" whatever had run.
     - Minor
     - ``.ci/run`` keeps the log of ``make test`` and prints one line for
       each step with the result that it read (the pytest summary and each
       configuration's verdict), then the count of steps passed and failed.
       A configuration that was not reached counts as failed.
     - The output of ``.ci/run`` in the same run

An analysis of the error row by the shares of the model's fitted terms found
the cases below. Each is closed by the clean-clone ``.ci/run`` named in
section 2 of the README.

.. list-table:: Error row and trim reach
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The translinear product's hot-end term put +2.6 °C (ss_cold) and
       -4.4 °C (ff_hot) into the trimmed error at 125 °C. In situ the drain
       junctions of C and D leaked 4.3 to 5.7 % each at 125 °C and cancelled
       only at the Ia of the block bench, while Ia moves ±12 % with the R1
       corner. The block bench, with an ideal Ia, showed at most 0.9 °C.
     - Serious
     - Loop at one current density with 100 nA sinks, each drain leak under
       1.2 %, a 400 kΩ feeder drop, a four-times larger ramp capacitor, and a
       fixed bow correction below 25 °C in the sequencer (bertemp/bow.py).
       The in-situ bench benches/recip_situ.sp prints the leak of each loop
       device.
     - ``error``, ``recip_situ``, ``logic_bench``, ``logic_reset``,
       ``tests/test_bow.py``, ``tests/test_trim.py``
   * - V2
     - The nominal part needed gain code 9 at tt, 1 at ss_cold and 21 at
       ff_hot, so about one ss part in eight would need a code below 0 once
       the slope mismatch (about 1.4 codes sigma) is added.
     - Serious
     - The ramp capacitor is sized to centre the corners in the trim range
       (doc/accuracy.md, section 5).
     - ``error`` (gain codes), ``error_model_mismatch`` (per-sample codes)
   * - V3
     - The model was fitted at -40, 25 and 125 °C and compared with the
       transistors only at those temperatures, so model_agreement could not
       fail between them.
     - Minor
     - The model bench also converts at 0 and 105 °C.
     - ``model_agreement``
   * - V4
     - At gain code 31 the supply row read 4.45 LSB at ss_cold: the tap
       tree's thick-oxide pass devices had 3 MΩ of on-resistance at 1.08 V.
       At code 15 the row was met only because that shift offset a +0.18 %
       move of Ia/4 with the supply, from the drain-induced barrier lowering
       of the vi_mirror sink cascodes. With the loop's larger Ib, the reset
       switch's Ib·Ron at release moved the code by 1.7 to 3.2 LSB.
     - Serious
     - Pass devices of W = 4 µm (doc/notes/rstring.md), thick-oxide sink
       cascodes in vi_mirror (doc/notes/vi_mirror.md), and a W/L 2/1 reset
       switch (doc/notes/itc.md). The supply bench converts at gain codes 0
       and 31 and reports the worse.
     - ``supply_sensitivity``

The rows of the wake-up and clock review below are closed by the same run.

.. list-table:: Wake-up and clock
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - The specification's bench supplies the 8 MHz clock through a real
       source impedance, but every whole-chain bench fed it to the sequencer
       as a logic signal. A kit-cell clock input through 500 Ω with 2 ns edges
       makes a conversion about six times slower, so no row saw it.
     - Minor
     - The convert bench takes the clock through its pin
       (``benches/clock_pin.inc``) at the typical supply, which covers
       function_typical and the eight mismatch samples of
       function_mismatch. The benches that convert many times keep the logic
       clock, and ``signoff/pending`` lists them with the figures of
       ``make clock-check``, which converts with both clocks at every corner.
     - ``function_typical``, ``function_mismatch``, ``make clock-check``
   * - W2
     - The wake-up settled in 15.47 µs at ss_cold, -40 °C with the sleep
       state fixed (case T5), 23 % margin against 20 µs. The chain woke in
       series: the op-amp tail was starved for 0.8 µs by its cascode bias,
       ia climbed to top minus 0.15 V before the Ia/4 sink arrived, and
       ib_rcp1 starved until 6 µs. Its rise then kicked the bias gate line by
       20 mV, which the reference undoes with its 3 µs time constant.
     - Serious
     - A capacitor from enb cancels the lift of the op-amp's tail cascode
       bias (doc/notes/opamp.md), the cap on ia is 0.87 pF
       (doc/notes/recip.md), and the bias amplifiers' supply line is lifted
       by en through 0.2 pF so that the cascode gates rise with the enable
       edge (doc/notes/bias.md).
     - ``wakeup_settle``, ``wakeup_first_code``

.. list-table:: Reference pin
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - The pin table named no iref source, though the code goes as 1/Iref;
       an impedance to vdda would move the supply row.
     - Minor
     - The iref row names the benches' source, 100 nA with 1 GΩ and 1 pF
       to vss.
     - ``supply_sensitivity``
