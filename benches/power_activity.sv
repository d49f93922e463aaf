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

  // The dump covers 64 clocks from 1 us after the ramp release, as the
  // supply of the analog section is averaged in the convert testbench.
  initial begin
    #500 en = 1'b1;
    #1000 start = 1'b1;
    wait (ramp_rst === 1'b0);
    repeat (SETTLE) @(posedge clk);
    $dumpfile("activity.vcd");
    $dumpvars(0, dut);
    repeat (WINDOW) @(posedge clk);
    if (done !== 1'b0 || aen !== 1'b1 || ramp_rst !== 1'b0) begin
      $display("error: the sequencer left counting inside the window");
      $fatal(1);
    end
    $display("window_ns = %0.1f", WINDOW * PERIOD);
    $finish;
  end

  initial begin
    #200000;
    $display("error: no code within 200 us");
    $fatal(1);
  end

endmodule
