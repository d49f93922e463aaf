# Sequencer testbench, reset test and flow

## 1 Testbench and reset test

`benches/seq_bench.sv` drives the sequencer with the model's trip timing (`bertemp_trip_model`) and checks every code against the ramp time it was given. Ramp times sit half a clock period between edges, so a trip never lands in the time step of a clock edge, and the code is then offset + min(n + 2, 2047), clamped to 0 and 1023, for a ramp of n + 0.5 periods. The bench found no fault in `rtl/bertemp_seq.sv`. Nine mutants tried on copies of the RTL were caught (time-out one cycle early, one trip flop, aen falling with done, ungated code pins, start taken while counting, WAKE one clock long, a clamp at 1024, a late start edge from DONE, and a missing reset on done, which the reset test caught).

`benches/seq_reset.sv` runs the RTL from the all-unknown state and from 50 random register states (seed 1), and the synthesised gate netlist from the all-unknown state. The gate netlist cannot start from a random state, because the kit's flip-flops keep their state in UDPs that the testbench cannot set. With en high before its first fall, Icarus reads an unknown asynchronous reset of the RTL as inactive, so a missing reset shows only in the other runs, which are part of the test.

Icarus 13 returns 1 for $isunknown of a concatenation, so the testbenches test a reduction XOR, and it has no $cast, so the random state steps through the state type.

## 2 OpenROAD flow

`flow/run_flow.sh` takes `rtl/bertemp_seq.sv` through the kit's stock flow in `$FLOW_HOME` with the slang front end, then times `6_final.odb` with its extracted `6_final.spef` in OpenROAD, one Liberty corner loaded at a time, with a 5 % derate in the constraints. The flow's own `make lvs` fails as installed, so the script stops at the final stage. The result is 282 cells on a 135 × 135 µm die.

The platform's Liberty (revision 0.1.3) is older than the kit's (0.1.4), which the final timing loads, so the flow keeps a hold margin of 0.1 ns. The standalone `sta` crashed counting fanout violations, so openroad reads the database instead. With the platform's own routing tracks the router took twice as long, and the tracks of `signoff help closing` are used. The flow's KLayout deck reports only density rules, because metal fill is off, and these are not counted as violations.
