# Sequencer testbench, reset test, flow and power

## 1 Design

The sequencer counts with one 13-bit counter. It is cleared on entering WAKE and times the wake, is preloaded with the signed offset at the end of WAKE, and then counts the ramp until the trip or the time-out. The time-out falls when the counter reaches offset + 2047, so the offset pin, which is static, is read again while counting. The code is the clamped counter while done is high, less the bow correction below code 306 (bertemp/bow.py, thresholds generated into `rtl/bertemp_pkg.sv`), and done is decoded from the state. The correction is a sum of six comparisons of the clamped count against fixed thresholds, whose input is forced to zero until done. It still raised the routed sequencer's power while counting from 5.93 to 6.68 µW (logic 1.11 to 1.72 µW, flip-flops 3.86 to 4.01 µW, power bench of the clean-clone `.ci/run` of commit b6ae38c), and the setup slack went from 97.9 to 95.9 ns. The logic testbench checks every raw code from 0 to 1023 against the formula of the correction and that the code rises with every count.

Every flip-flop but the first stage of the start synchroniser runs on a gated clock from the kit's latch-based clock gate (sg13g2_lgcp_1, through `rtl/bertemp_clock_gate.sv`). The table below gives the gates and when each one opens.

| Gate | Flip-flops | Opens |
|---|---|---|
| none (free clock) | start_pipe[0] | every cycle |
| control_gate | state[1:0], aen, ramp_rst, start_pipe[2:1], reset_pipe[1:0] | when one of them is about to change, and while en is low or just released |
| count_gate | acc[2:0], trip_pipe[1:0] | in WAKE and COUNT, and on the clear |
| count_mid_gate | acc[7:3] | on the carry out of acc[2:0], the clear and the preload |
| count_top_gate | acc[12:8] | on the carry out of acc[7:0], the clear and the preload |

No gate drives more than eight flip-flops, which is the Liberty fanout limit, so every clock net is driven straight from its port or its gate without a tree. While counting, six flip-flops (the three low counter bits, the two trip stages and the first start stage), the clock pins of the four gates and the free and counting clock nets switch every cycle, and the middle bits switch once in eight cycles.

Against the previous RTL (two counters, 36 flip-flops on one clock), the new RTL was compared pin for pin in a lockstep Icarus testbench with random en, start and trip moves and the offset changed only while en was low. Twelve seeds gave 1.43 million clocks and 1,321 conversions, 358 of them ending on the time-out or the top clamp, with no difference at any pin. With the offset also changed while counting, one seed of two gave differences, because the time-out reads the offset pin. This comparison is not part of CI, because the previous RTL is not kept in the tree.

## 2 Testbench and reset test

`benches/seq_bench.sv` drives the sequencer with the model's trip timing (`bertemp_trip_model`) and checks every code against the ramp time it was given. Ramp times sit half a clock period between edges, so a trip never lands in the time step of a clock edge, and the code is then offset + min(n + 2, 2047), clamped to 0 and 1023, for a ramp of n + 0.5 periods. Nine mutants tried on copies of the first RTL were caught (time-out one cycle early, one trip flop, aen falling with done, ungated code pins, start taken while counting, WAKE one clock long, a clamp at 1024, a late start edge from DONE, and a missing reset on done, which the reset test caught). On the present RTL the planted faults `seq_offset_unsigned` and `seq_gate_preload` are caught by the same bench.

A clock gate whose enable misses the preload is the slip that gating invites. For the middle bits it is masked: the preload comes at a counter value of WAKE_CYCLES − 1, 159 or 1599, whose low three bits are all ones, so the carry opens the gate anyway. For the top bits it is not masked, and `seq_gate_preload` plants it there.

`benches/seq_reset.sv` runs the RTL from the all-unknown state and from 50 random register and clock-gate latch states (seed 1), and the routed netlist from the all-unknown state. The routed netlist cannot start from a random state, because the kit's flip-flops keep their state in UDPs that the testbench cannot set. With en high before its first fall, Icarus reads an unknown asynchronous reset of the RTL as inactive, so a missing reset shows only in the other runs, which are part of the test.

The routed netlist runs with its typical cell delays (`bertemp/gates.py`). OpenSTA writes the SDF with the routed parasitics, and Icarus annotates it. Icarus cannot place the SDF's interconnect delays on this netlist and reports every one as an error, so they are left out. They are a few picoseconds, and the cell delays already carry the wire loads. Icarus also reads a dot in an SDF instance name as a level of hierarchy, so the flow joins flattened names with an underscore. A zero-delay run of the same netlist was also tried once and passed, but its event order at a gated clock depends on the number of cells in each clock branch, so the timed run is the one kept.

Icarus 13 returns 1 for $isunknown of a concatenation, so the testbenches test a reduction XOR, and it has no $cast, so the random state steps through the state type.

## 3 OpenROAD flow

`make flow` (`flow/run_flow.sh build`) takes the sequencer through the kit's stock flow in `$FLOW_HOME` with the slang front end, once, into `build/flow/orfs`. The routed netlist `6_final.v` and its `6_final.spef` are then the only gate view: the reset test, the power bench and the flow bench read them, and each refuses them when they are older than the RTL or the flow's settings. The flow bench (`flow/run_flow.sh time`) times `6_final.odb` with its parasitics in OpenROAD, one Liberty corner loaded at a time, with a 5 % derate in the constraints. The flow's own `make lvs` fails as installed, so the build stops at the final stage. In the clean-clone `.ci/run` of commit d4836a9 the result is 355 cells besides fill on a 144.8 × 144.8 µm die.

The platform's Liberty (revision 0.1.3) is older than the kit's (0.1.4), which the final timing loads, so the flow keeps a hold margin of 0.1 ns. The standalone `sta` crashed counting fanout violations, so openroad reads the database instead. With the platform's own routing tracks the router took twice as long, and the tracks of `signoff help closing` are used. The flow's KLayout deck reports only density rules, because metal fill is off, and these are not counted as violations.

TritonCTS builds an H-tree with a root and two branch buffers even for four sinks, and none of the options tried (sink clustering size, diameter and levels, the buffer distances) stopped it. `flow/post_cts.tcl` removes those buffers after CTS. remove_buffers given a list of several instances removed every buffer of the design (56 of them), so each clock buffer is removed on its own.

## 4 Power

Every figure below is the sequencer alone, from the routed netlist with its SPEF, the kit's typical Liberty at 1.2 V and 25 °C, and the activity of the timed gate-level run over the power bench's 64 counting clocks, read by OpenSTA's report_power. Each step was run once through the whole flow on 2026-12-24. The intermediate steps were built from copies of the RTL and of `flow/config.mk` outside the tree and measured with the power bench's gate-level and OpenSTA steps; the last row is the power bench of the clean-clone CI run of 55a7cdb.

| Step | Flip-flops | Hold cells | Clock buffers | Sequential (µW) | Clock (µW) | Combinational (µW) | Total (µW) |
|---|---|---|---|---|---|---|---|
| First RTL, stock flow | 36 | 19 | 9 | 18.2 | 5.47 | 1.42 | 25.1 |
| Asynchronous and static inputs made false paths | 36 | 4 | 9 | 18.2 | 5.48 | 1.42 | 25.1 |
| One counter, no clock gates | 26 | 4 | 5 | 12.8 | 3.34 | 0.98 | 17.1 |
| Three clock gates, stock CTS | 25 | 3 | 17 | 4.12 | 5.31 | 1.24 | 10.7 |
| CTS with sg13g2_buf_1, no delay buffers, no dummy loads | 25 | 3 | 12 | 4.10 | 2.15 | 1.24 | 7.49 |
| Clock tree buffers removed | 25 | 3 | 0 | 4.09 | 0.89 | 1.25 | 6.23 |
| Four gates of eight flip-flops at most, done decoded | 24 | 3 | 0 | 3.86 | 0.97 | 1.11 | 5.93 |

The 19 hold cells of the first flow sat on the offset, start, trip and en inputs. The constraints timed those ports against the clock with a minimum input delay of zero, so the clock tree's insertion delay showed as a hold violation at every flip-flop they reach. The offset is a static pin and the other three enter two-flop synchronisers, so they are now false paths. This removed the cells but saved no power, because the inputs do not move while counting. The hold cells that remain sit between the stages of the start, trip and reset synchronisers, where one flip-flop drives the next directly and the flow's hold repair, with its 0.1 ns margin, padded the path. They switch only when their input moves.

With the first clock gates, the stock CTS put two levels of sg13g2_buf_4 on every gated clock and added delay buffers and a second root net to even out the gates' insertion delay. These buffers drew as much as the flip-flops that the gates had saved. With the tree removed, the control gate drove nine flip-flops and the upper counter gate ten, past the fanout limit of eight, and the flow reported two fanout violations. The upper counter bits were then split into a middle and a top group, and done, which always equals (state == DONE), was decoded from the state instead of stored.

OpenSTA puts the flip-flops in its sequential group and the clock gates, with the nets that they drive, in its clock group. In the final step the 3.86 µW of the sequential group is the six flip-flops clocked every cycle (2.09 µW in the three low counter bits, 0.83 µW in the trip stages, 0.51 µW in the first start stage) and 0.41 µW in the middle counter bits. A flip-flop whose clock runs costs about 0.42 µW at 8 MHz even when its data holds. The 0.97 µW of the clock group is the four gates: 0.13 µW for each closed one and 0.48 µW for the open counting gate with the net that it drives. These shares come from report_power -instances on the power bench's files of the CI run of 55a7cdb.
