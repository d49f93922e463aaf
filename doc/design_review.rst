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
     - Every loop device at IC ≤ 0.01 at its largest current, reached by
       running the loop at Ia/4 and Iref/2 rather than by wider devices.
     - ``error``, the reciprocal's own bench (``benches/recip.sp``)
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
     - C = 4.1 pF.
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
     - 11-bit elapsed counter for the time-out and a 13-bit saturating
       accumulator, clamped to 0 and 1023 at the output.
     - ``logic_bench`` (pending) at offsets −512 and +511 with N from 0 to 2,047
   * - R13
     - Unused state codes, an asynchronous reset release and no recovery from
       a stopped clock.
     - Minor
     - Every state code is used and a default returns to IDLE, aen is a
       register set in WAKE and COUNT (held one clock into DONE so the code
       settles before the bias is cut), en is released synchronously, and en
       low recovers a stopped clock.
     - ``logic_reset`` (pending), ``logic_bench`` (pending)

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
       term estimated from .noise to the budget. The noise estimate is not
       made yet.
     - ``signoff/pending`` (review-noise), ``tests/test_trim.py`` for the
       averaged readings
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
     - State in the pin table that done falls within three clocks of start
       and must be seen low before the next high is taken, and test that
       sequence in the logic bench. Neither is built yet.
     - ``signoff/pending`` (review-done-after-start)
   * - S4
     - With en tied high the sequencer is never reset and can power up in DONE
       with a false code.
     - Minor
     - State in the pin table that en must be held low until both supplies
       are in range and must not be tied high. Not written yet.
     - ``signoff/pending`` (review-en-at-power-up)
