// ----------------------------------------------------------------------------
// seq_bench.sv    Self-checking sequencer testbench around the trip model
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module seq_bench;

  localparam real PERIOD_NS      = 125.0;
  localparam int  WAKE_CYCLES    = bertemp_pkg::WAKE_CYCLES;
  localparam int  TIMEOUT_COUNTS = bertemp_pkg::TIMEOUT_COUNTS;
  localparam int  COUNT_LATENCY  = 2;
  localparam int  START_LATENCY  = 3;
  localparam int  NEVER          = -1;
  localparam real NEVER_NS       = 1.0e9;

  logic       clk = 1'b0;
  logic       running = 1'b1;
  logic       en = 1'b0;
  logic       start = 1'b0;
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

  // A stopped clock is parked low and restarts on the same half-period grid.
  always begin
    #(PERIOD_NS / 2);
    clk = running ? ~clk : 1'b0;
  end

  // --------------------------------------------------------------------------
  // Checks
  // --------------------------------------------------------------------------

  int    failures = 0;
  int    checks = 0;
  string case_name = "power-up";
  bit    watch = 1'b0;
  bit    watch_failed = 1'b0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("fail: %s: %s", case_name, what);
    end
  endtask

  task automatic enter(input string name);
    case_name    = name;
    watch_failed = 1'b0;
  endtask

  // Pin monitor, reported once per case
  // Icarus 13 gives $isunknown of a concatenation as 1, so the reduction XOR
  // is used to find an unknown bit.
  always @(negedge clk) begin
    if (watch && !watch_failed) begin
      if ((^{aen, ramp_rst, done, code}) === 1'bx) begin
        watch_failed = 1'b1;
        check(1'b0, $sformatf("unknown output: aen %b ramp_rst %b done %b code %b",
                              aen, ramp_rst, done, code));
      end else if (done === 1'b0 && code !== 10'd0) begin
        watch_failed = 1'b1;
        check(1'b0, $sformatf("code pins read %0d while done is low", code));
      end
    end
  end

  // --------------------------------------------------------------------------
  // Edge records
  // --------------------------------------------------------------------------

  // Each record holds the number of the rising clock edge that moved the pin.
  // The cycle count is raised in the active region of the edge, ahead of the
  // sequencer's nonblocking updates.
  int cycle = 0;
  int aen_rise_at, aen_fall_at, release_at, rearm_at, done_rise_at, done_fall_at;
  int aen_moves = 0, ramp_moves = 0, done_rises = 0;

  always @(posedge clk) cycle++;

  always @(posedge aen)      aen_rise_at  = cycle;
  always @(negedge aen)      aen_fall_at  = cycle;
  always @(negedge ramp_rst) release_at   = cycle;
  always @(posedge ramp_rst) rearm_at     = cycle;
  always @(posedge done)     done_rise_at = cycle;
  always @(negedge done)     done_fall_at = cycle;

  always @(aen)           aen_moves++;
  always @(ramp_rst)      ramp_moves++;
  always @(posedge done)  done_rises++;

  // --------------------------------------------------------------------------
  // Expected result
  // --------------------------------------------------------------------------

  // The accumulator is loaded on the releasing edge and counts on every later
  // edge up to the one on which the trip reaches the second synchroniser
  // flop, the (floor(ramp / period) + 2)th. done rises on the edge after it.
  // The time-out ends the count at 2047.
  function automatic int counts_for(input int periods);
    if (periods == NEVER || periods + COUNT_LATENCY > TIMEOUT_COUNTS) return TIMEOUT_COUNTS;
    return periods + COUNT_LATENCY;
  endfunction

  function automatic int code_for(input int offset_value, input int counts);
    return bertemp_expect::pin_code(offset_value + counts);
  endfunction

  // Ramp times sit half a period between clock edges. A trip in the same time
  // step as an edge would be sampled or missed by the simulator's event order,
  // not by the design.
  function automatic real ramp_time(input int periods);
    if (periods == NEVER) return NEVER_NS;
    return (periods + 0.5) * PERIOD_NS;
  endfunction

  // --------------------------------------------------------------------------
  // Conversion
  // --------------------------------------------------------------------------

  int expect_counts, expect_code, start_at, rises_before, aen_before, ramp_before;
  int quiet_aen, quiet_ramp;
  bit from_done;

  task automatic settle();
    quiet_aen  = aen_moves;
    quiet_ramp = ramp_moves;
  endtask

  task automatic begin_conversion(input int offset_value, input int periods,
                                  input int hold = 4);
    check(aen_moves == quiet_aen && ramp_moves == quiet_ramp,
          "aen or ramp_rst moved between conversions");
    offset        = offset_value[9:0];
    ramp_ns       = ramp_time(periods);
    expect_counts = counts_for(periods);
    expect_code   = code_for(offset_value, expect_counts);

    @(negedge clk);
    from_done    = (done === 1'b1);
    rises_before = done_rises;
    aen_before   = aen_moves;
    ramp_before  = ramp_moves;
    start        = 1'b1;
    start_at     = cycle;
    repeat (hold) @(negedge clk);
    start = 1'b0;

    // done falls within three clocks of start (design review S3)
    if (from_done)
      check(done === 1'b0 && done_fall_at > start_at && done_fall_at <= start_at + START_LATENCY,
            $sformatf("done fell %0d clocks after start, not within %0d",
                      done_fall_at - start_at, START_LATENCY));
  endtask

  task automatic finish_conversion();
    int   limit;
    logic [9:0] first_code;
    limit = WAKE_CYCLES + TIMEOUT_COUNTS + 16;
    while (done_rises == rises_before && limit > 0) begin
      @(negedge clk);
      limit--;
    end
    if (done_rises == rises_before) begin
      check(1'b0, "done never rose");
      recover();
      return;
    end
    first_code = code;
    repeat (3) @(negedge clk);

    check(aen_rise_at == start_at + START_LATENCY,
          $sformatf("aen rose %0d clocks after start, expected %0d",
                    aen_rise_at - start_at, START_LATENCY));
    check(release_at == aen_rise_at + WAKE_CYCLES,
          $sformatf("ramp_rst fell %0d clocks after aen rose, expected %0d",
                    release_at - aen_rise_at, WAKE_CYCLES));
    check(done_rise_at == release_at + expect_counts + 1,
          $sformatf("done rose %0d clocks after the release, expected %0d",
                    done_rise_at - release_at, expect_counts + 1));
    check(aen_fall_at == done_rise_at + 1 && rearm_at == done_rise_at + 1,
          $sformatf("aen fell %0d and ramp_rst rose %0d clocks after done, expected 1",
                    aen_fall_at - done_rise_at, rearm_at - done_rise_at));
    check(aen_moves - aen_before == 2 && ramp_moves - ramp_before == 2,
          $sformatf("aen moved %0d and ramp_rst %0d times, expected 2 each",
                    aen_moves - aen_before, ramp_moves - ramp_before));
    check(done_rises - rises_before == 1 && done === 1'b1,
          "done did not rise once and stay high");
    check(first_code === expect_code[9:0] && code === expect_code[9:0],
          $sformatf("code %0d then %0d, expected %0d", first_code, code, expect_code));
    settle();
  endtask

  task automatic convert(input int offset_value, input int periods);
    begin_conversion(offset_value, periods);
    finish_conversion();
  endtask

  // --------------------------------------------------------------------------
  // Reset
  // --------------------------------------------------------------------------

  task automatic expect_reset_pins(input string when);
    check(aen === 1'b0 && ramp_rst === 1'b1 && done === 1'b0 && code === 10'd0,
          $sformatf("%s: aen %b ramp_rst %b done %b code %0d, expected 0 1 0 0",
                    when, aen, ramp_rst, done, code));
  endtask

  // en falls and rises a quarter period after a falling clock edge.
  task automatic pulse_en(input int clocks_low);
    int rises;
    rises = done_rises;
    #(PERIOD_NS / 4) en = 1'b0;
    #1 expect_reset_pins("1 ns after en fell");
    repeat (clocks_low) begin
      @(negedge clk);
      expect_reset_pins("en low");
    end
    #(PERIOD_NS / 4) en = 1'b1;
    repeat (3) @(negedge clk);
    expect_reset_pins("after en rose");
    check(done_rises == rises, "done rose around the reset");
    settle();
  endtask

  task automatic recover();
    @(negedge clk);
    pulse_en(4);
  endtask

  // --------------------------------------------------------------------------
  // Cases
  // --------------------------------------------------------------------------

  int offsets[7] = '{-512, -300, -1, 0, 1, 256, 511};
  int ramps[24]   = '{0, 1, 2, 3, 100, 508, 509, 510, 511, 512, 1019, 1020, 1021,
                       1022, 1023, 1533, 2044, 2045, 2046, 2047, 2048, 2100, 5000,
                       NEVER};

  function automatic string ramp_label(input int periods);
    if (periods == NEVER) return "no trip";
    return $sformatf("ramp %0d.5 periods", periods);
  endfunction

  // Above the clamp at zero the code must rise with every raw code, through
  // the bow correction too.
  task automatic sweep(input int offset_value, input int last);
    int previous;
    previous = -1;
    for (int periods = 0; periods <= last; periods++) begin
      enter($sformatf("sweep offset %0d %s", offset_value, ramp_label(periods)));
      convert(offset_value, periods);
      if (previous > 0 && offset_value + counts_for(periods) <= 1023)
        check(code > previous, $sformatf("code %0d after %0d does not rise", code, previous));
      previous = code;
    end
  endtask

  task automatic corners();
    foreach (offsets[i])
      foreach (ramps[j]) begin
        enter($sformatf("offset %0d %s", offsets[i], ramp_label(ramps[j])));
        convert(offsets[i], ramps[j]);
      end
  endtask

  task automatic start_while_busy();
    enter("start while waking");
    begin_conversion(100, 300);
    repeat (80) @(negedge clk);
    start = 1'b1;
    repeat (4) @(negedge clk);
    start = 1'b0;
    finish_conversion();

    enter("start while counting");
    begin_conversion(-200, 700);
    repeat (WAKE_CYCLES + 300) @(negedge clk);
    check(ramp_rst === 1'b0, "not counting when start was pulsed");
    start = 1'b1;
    repeat (4) @(negedge clk);
    start = 1'b0;
    finish_conversion();

    // start stays high into the count and gives one edge only
    enter("start held through the wake");
    begin_conversion(7, 400, WAKE_CYCLES + 50);
    finish_conversion();

    enter("conversion after start while busy");
    convert(-3, 40);
  endtask

  task automatic en_drops();
    enter("en low while waking");
    begin_conversion(0, 50);
    repeat (60) @(negedge clk);
    pulse_en(5);
    enter("first conversion after en low while waking");
    convert(0, 50);

    enter("en low while counting");
    begin_conversion(-512, 1500);
    repeat (WAKE_CYCLES + 900) @(negedge clk);
    check(ramp_rst === 1'b0 && aen === 1'b1, "not counting when en fell");
    pulse_en(5);
    enter("first conversion after en low while counting");
    convert(-512, 1500);

    enter("en low while done");
    check(done === 1'b1, "done low before en fell");
    @(negedge clk);
    pulse_en(3);
    enter("first conversion after en low while done");
    convert(511, 3);
  endtask

  task automatic stopped_clock();
    enter("clock stopped while counting");
    begin_conversion(-100, 900);
    repeat (WAKE_CYCLES + 200) @(negedge clk);
    check(ramp_rst === 1'b0 && aen === 1'b1, "not counting when the clock stopped");
    running = 1'b0;
    #2000;
    check(clk === 1'b0, "clock did not stop");
    check(aen === 1'b1 && ramp_rst === 1'b0 && done === 1'b0,
          "outputs moved while the clock was stopped");
    en = 1'b0;
    #1 expect_reset_pins("1 ns after en fell, clock stopped");
    #1000 en = 1'b1;
    #1000 expect_reset_pins("en high, clock stopped");
    running = 1'b1;
    repeat (3) @(negedge clk);
    expect_reset_pins("clock restarted");
    settle();
    enter("first conversion after the stopped clock");
    convert(-100, 900);
  endtask

  initial begin
    repeat (3) @(negedge clk);
    enter("release of en at power-up");
    pulse_en(0);
    watch = 1'b1;

    enter("first conversion");
    convert(0, 10);
    corners();
    start_while_busy();
    en_drops();
    stopped_clock();
    sweep(-512, TIMEOUT_COUNTS);
    sweep(511, 520);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
