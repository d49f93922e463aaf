// ----------------------------------------------------------------------------
// seq_reset.sv    Sequencer reset from unknown and random states
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

// Compiled with GATES defined, the bench drives the routed netlist, whose
// flip-flops can only start unknown.
module seq_reset;

  localparam real PERIOD_NS     = 125.0;
  localparam int  WAKE_CYCLES   = bertemp_pkg::WAKE_CYCLES;
  localparam int  COUNT_LATENCY = 2;
  localparam int  START_LATENCY = 3;

  logic       clk = 1'b0;
  logic       en;
  logic       start;
  logic [9:0] offset = 10'd0;
  real        ramp_ns = 0.0;
  logic       aen, ramp_rst, trip, done;
  logic [9:0] code;

  bertemp_seq dut (
    .clk      (clk),
    .en       (en),
    .start    (start),
    .trip     (trip),
    .offset   (offset),
    .aen      (aen),
    .ramp_rst (ramp_rst),
    .done     (done),
    .code     (code)
  );

  bertemp_trip_model comparator (
    .aen      (aen),
    .ramp_rst (ramp_rst),
    .ramp_ns  (ramp_ns),
    .trip     (trip)
  );

  always #(PERIOD_NS / 2) clk = ~clk;

`ifdef GATES
  // Cell delays of the routed netlist
  string sdf;

  initial begin
    if (!$value$plusargs("sdf=%s", sdf)) $fatal(1, "+sdf= is not given");
    $sdf_annotate(sdf, dut);
  end
`endif

  // --------------------------------------------------------------------------
  // Checks
  // --------------------------------------------------------------------------

  int    failures = 0;
  int    checks = 0;
  string case_name = "power-up";
  bit    watch = 1'b0;
  int    done_from = 32'h7fffffff;
  int    cycle = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("fail: %s: %s", case_name, what);
    end
  endtask

  always @(posedge clk) cycle++;

  // Pins are sampled a quarter period after every rising edge, clear of the
  // bench's own moves on the falling edge. The reduction XOR finds an unknown
  // bit because Icarus 13 gives $isunknown of a concatenation as 1.
  always @(posedge clk) begin
    #(PERIOD_NS / 4);
    if (watch) begin
      check((^{aen, ramp_rst, done, code}) !== 1'bx,
            $sformatf("unknown output at clock %0d: aen %b ramp_rst %b done %b code %b",
                      cycle, aen, ramp_rst, done, code));
      if (cycle < done_from)
        check(done === 1'b0 && code === 10'd0,
              $sformatf("done %b code %0d at clock %0d before a conversion finished",
                        done, code, cycle));
    end
  end

  task automatic expect_reset_pins(input string when);
    check(aen === 1'b0 && ramp_rst === 1'b1 && done === 1'b0 && code === 10'd0,
          $sformatf("%s: aen %b ramp_rst %b done %b code %b, expected 0 1 0 0",
                    when, aen, ramp_rst, done, code));
  endtask

  // --------------------------------------------------------------------------
  // Random start state
  // --------------------------------------------------------------------------

  int seed = 1;

`ifndef GATES
  // Every register of bertemp_seq gets a random value. Icarus has no $cast,
  // so the state is stepped through its enumeration instead.
  task automatic scramble();
    dut.reset_pipe = $random(seed);
    dut.start_pipe = $random(seed);
    dut.trip_pipe  = $random(seed);
    dut.state      = dut.state.first;
    repeat ($unsigned($random(seed)) % 4) dut.state = dut.state.next;
    dut.aen        = $random(seed);
    dut.ramp_rst   = $random(seed);
    dut.acc        = $random(seed);
    dut.control_gate.enable_latched   = $random(seed);
    dut.count_gate.enable_latched     = $random(seed);
    dut.count_mid_gate.enable_latched = $random(seed);
    dut.count_top_gate.enable_latched = $random(seed);
  endtask
`endif

  // --------------------------------------------------------------------------
  // Trial
  // --------------------------------------------------------------------------

  // The sequencer runs free for a few clocks from its start state, en is held
  // low and released, and one short conversion follows.
  task automatic trial(input string kind, input int number);
    int clocks_low, offset_value, periods, counts, expect_code;

    case_name    = $sformatf("%s start %0d", kind, number);
    clocks_low   = 2 + ($unsigned($random(seed)) % 4);
    offset_value = ($unsigned($random(seed)) % 1024) - 512;
    periods      = $unsigned($random(seed)) % 300;
    counts       = periods + COUNT_LATENCY;
    expect_code  = bertemp_expect::pin_code(offset_value + counts);

    // start state
    if (kind == "x_low") begin
      en    = 1'b0;
      start = 1'b0;
      watch = 1'b1;
    end else begin
      en    = 1'b1;
      start = (kind == "random") ? $random(seed) : 1'b0;
`ifndef GATES
      if (kind == "random") scramble();
`endif
      repeat (3) @(negedge clk);
      #(PERIOD_NS / 4) en = 1'b0;
      start = 1'b0;
      #1 expect_reset_pins("1 ns after en fell");
      watch = 1'b1;
    end
    done_from = 32'h7fffffff;

    // en low, then released
    repeat (clocks_low) @(negedge clk);
    expect_reset_pins("en low");
    #(PERIOD_NS / 4) en = 1'b1;
    repeat (6) @(negedge clk);
    expect_reset_pins("idle after en rose");

    // one conversion
    offset  = offset_value[9:0];
    ramp_ns = (periods + 0.5) * PERIOD_NS;
    start   = 1'b1;
    done_from = cycle + START_LATENCY + WAKE_CYCLES + counts + 1;
    repeat (4) @(negedge clk);
    start = 1'b0;
    while (cycle < done_from) @(negedge clk);
    check(done === 1'b1 && code === expect_code[9:0],
          $sformatf("done %b code %0d at clock %0d, expected 1 and %0d",
                    done, code, cycle, expect_code));
    repeat (2) @(negedge clk);
    check(aen === 1'b0 && ramp_rst === 1'b1, "aen or ramp_rst still active after done");
  endtask

  // --------------------------------------------------------------------------
  // Run
  // --------------------------------------------------------------------------

  string kind;
  int    trials;

  initial begin
    if (!$value$plusargs("start=%s", kind)) $fatal(1, "+start= is not given");
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    if (!$value$plusargs("trials=%d", trials)) trials = 1;
    if (kind != "x_low" && kind != "x_high" && kind != "random")
      $fatal(1, "start %s is not x_low, x_high or random", kind);
    if (kind != "random" && trials != 1)
      $fatal(1, "an unknown state can only be the first, so %s takes one trial", kind);
`ifdef GATES
    if (kind == "random") $fatal(1, "the gate netlist has no registers to scramble");
`endif

    for (int number = 1; number <= trials; number++) begin
      watch = 1'b0;
      trial(kind, number);
    end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
