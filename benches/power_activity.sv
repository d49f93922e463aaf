// ----------------------------------------------------------------------------
// power_activity.sv    Switching activity of the sequencer's gates
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module power_activity;

  localparam real PERIOD    = 125.0;
  localparam int  WINDOW    = 64;
  localparam int  SETTLE    = 8;

  logic       clk = 1'b0;
  logic       en = 1'b0;
  logic       start = 1'b0;
  logic       trip = 1'b0;
  logic [9:0] offset = 10'd0;
  logic       aen, ramp_rst, done;
  logic [9:0] code;

  bertemp_seq dut (
    .clk(clk), .offset(offset), .en(en), .start(start), .trip(trip),
    .aen(aen), .ramp_rst(ramp_rst), .done(done), .code(code)
  );

  always #(PERIOD / 2) clk = ~clk;

  // Cell delays of the routed netlist
  string sdf;

  initial begin
    if (!$value$plusargs("sdf=%s", sdf)) $fatal(1, "+sdf= is not given");
    $sdf_annotate(sdf, dut);
  end

  // Window
  // count: 64 clocks from 1 us after the ramp release, as the supply of the
  // analog section is averaged in the convert testbench.
  // conversion: from the rise of start to done, with the trip raised
  // ramp_ns after the release, as in a whole-chain conversion.
  string window;
  real   ramp_ns;
  real   from_ns;

  initial begin
    if (!$value$plusargs("window=%s", window)) window = "count";
    if (window != "count" && window != "conversion")
      $fatal(1, "window %s is not count or conversion", window);
    if (window == "conversion" && !$value$plusargs("ramp_ns=%f", ramp_ns))
      $fatal(1, "+ramp_ns= is not given");
  end

  initial begin
    #500 en = 1'b1;
    #1000 start = 1'b1;
    if (window == "conversion") begin
      from_ns = $realtime;
      $dumpfile("activity.vcd");
      $dumpvars(0, dut);
      wait (ramp_rst === 1'b0);
      #(ramp_ns) trip = 1'b1;
      wait (done === 1'b1);
    end else begin
      wait (ramp_rst === 1'b0);
      repeat (SETTLE) @(posedge clk);
      from_ns = $realtime;
      $dumpfile("activity.vcd");
      $dumpvars(0, dut);
      repeat (WINDOW) @(posedge clk);
      if (done !== 1'b0 || aen !== 1'b1 || ramp_rst !== 1'b0) begin
        $display("error: the sequencer left counting inside the window");
        $fatal(1);
      end
    end
    $display("window_ns = %0.1f", $realtime - from_ns);
    $finish;
  end

  initial begin
    #500000;
    $display("error: no code within 500 us");
    $fatal(1);
  end

endmodule
