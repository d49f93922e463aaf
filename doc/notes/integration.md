# Integration

## 1 Whole chain

The blocks are joined in bertemp_analog, which holds no devices, and bertemp
adds the sequencer with a kit cell on every signal that crosses between the
sequencer and the analog side. The whole chain is run by benches/convert.sp
and the command benches in bertemp/.

## 2 Design failures

**Power-down stall in the reciprocal block.** The first whole-chain
conversion at 125 °C stopped with "timestep too small" at the recip node topr,
in the clock edge where the sequencer drops aen. The loop's rails (top, mid,
topf) floated once their supply switches opened. Each now has a thick-oxide
clamp to vss, gated by enb, like the loop's gate nodes.

**Stall at the comparator trip at ff_hot.** The supply bench stopped with
"timestep too small" at an R1 node at the instant of the trip, at ff_hot only.
gmin of 1e-11 did not help. A 1 TΩ shunt on every node (rshunt=1e12) does. Its
leakage is below 1.5 pA at any node, under 1e-4 of the smallest bias current,
so it is kept in the configuration's spice options.

**Stall at the end of a conversion at 105 and 125 °C.** With Gear integration
the whole chain stopped with "timestep too small" (at an op-amp bias node, or
at the digital supply) in the clock edge where the sequencer enters DONE, at
105 °C and 125 °C and at several corners. In that one edge the code and done
pins switched, the ramp capacitor was shorted by the reset switch and every
bias branch was cut. Slower edges on the sequencer's outputs did not help.
Trapezoidal integration cleared the case at ff_hot but not those at 125 °C and
1.08 V, and tighter abstol cleared only one of them. The sequencer now holds
aen high and ramp_rst low for one clock after done rises, so the code settles
at the pins before the analog section is reset and switched off, and the
whole-chain benches stop as done rises. Every simulation also runs with
method=trap, which the kit's flip-flops need as well.

**Gain after the PTAT revision.** The revised PTAT core gave 237.7 mV at 25 °C,
and the whole chain read 1.0498 of 2 counts/K at tt, at the edge of the
function_typical window. The ramp capacitor was reduced from 4.09 to 3.97 pF so
that tt sits near 1.02, midway between the ss_cold and ff_hot gains in the trim
range.

**Cost of a kit cell on the clock.** With the 8 MHz clock entering the
sequencer through a kit buffer, every clock edge forced about 50 time steps on
the whole netlist: 33 s of CPU for 5 µs, about 11 minutes for one conversion.
Without that cell the same span took 6 s, and with the clock as a logic signal
a conversion takes about 25 s. The clock reaches no analog block, so the
whole-chain benches feed it as a logic signal, and the power bench keeps the
real clock through 500 Ω into the synthesised netlist on kit cells.

**Kit flip-flops in the power bench.** The synthesised sequencer on kit cells
stopped with "timestep too small" at the clock pin. A single sg13g2_dfrbpq_1
behind 500 Ω already stalled with Gear integration and ran with trapezoidal
integration. The full netlist still stalled with 35 clock pins hung directly on
the 500 Ω pin, and ran once a clock root buffer (sg13g2_buf_4) was placed at
the pin, as the clock tree will be.

**Lost state change at a loose tolerance.** To save time the power bench was
tried with reltol 1e-3. With the analog section attached, the state register
then missed the one-cycle start pulse and the sequencer never left IDLE,
while the same netlist alone ran correctly. At reltol 1e-4 the transition is
taken, so the power bench keeps the common tolerance.

**Power bench stalls during counting.** With the root buffer in place and
trapezoidal integration, the synthesised sequencer on kit cells runs through
wake-up but stops with "timestep too small" at the clock pin 1.8 µs into
counting (23.6 µs), before the 64-cycle window closes. A 5 ns step limit
(5.0 µs), trapezoidal damping xmu = 0.45 (17.2 µs), a 10 fF wire load on the
clock pin (20.4 µs) and a smooth tanh clock edge (during the supply ramp)
stopped earlier. Runs with backward Euler (Gear of order 1) were stopped
unfinished after an hour of CPU, which is too long for CI in any case. The
power row stays pending until the run completes.

**Power of the gate netlist taken from OpenSTA.** The sequencer alone on kit
cells, with its pins driven as in the macro and the clock through 500 Ω with
2 ns edges, was run four more ways. Trapezoidal integration with KLU or with
the Sparse solver stopped at 30.25 µs, Gear at 5.9 µs, Gear with Sparse at
10.0 µs, Gear at reltol 1e-3 at 2.7 µs, and 200 fF on the clock pin at
25.4 µs, always 0.6 to 0.9 ns into a clock edge with a step of 2.5e-20 s at
the clock node. The trapezoidal runs took 29 minutes of CPU for those 30 µs.
The power row therefore sums the analog supply over 64 counting clocks of a
whole-chain conversion (analog_uw and pins_uw of benches/convert.sp) and the
sequencer's gates from OpenSTA's report_power, with the switching activity
of the gate netlist in Icarus over the same clocks (bertemp/power_bench.py).
The clock pin feeds the 36 flip-flops directly in that netlist, so every
clock pin sees the 2 ns edge of the source, and the internal power of the
flip-flops is 94 % of the 19.0 µW.
