// ----------------------------------------------------------------------------
// bertemp_clock_gate.sv    Latch-based clock gate
// ----------------------------------------------------------------------------

// Synthesis instantiates the kit's integrated clock gate. The simulation view
// is the same latch and AND, so a change of enable while clk is high waits
// for the next low phase.
module bertemp_clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gclk
);

`ifdef SYNTHESIS
  sg13g2_lgcp_1 gate (
    .CLK  (clk),
    .GATE (enable),
    .GCLK (gclk)
  );
`else
  logic enable_latched;

  always_latch begin
    if (!clk) enable_latched = enable;
  end

  assign gclk = clk & enable_latched;
`endif

endmodule
