// ----------------------------------------------------------------------------
// bertemp_seq_cosim.sv    Sequencer with one input and one output vector
// ----------------------------------------------------------------------------

// d_cosim maps its ports by position, and Verilator reorders scalar ports, so
// the sequencer is wrapped in one packed input and one packed output.
module bertemp_seq_cosim #(
  parameter int unsigned WAKE_CYCLES = bertemp_pkg::WAKE_CYCLES
) (
  input  logic [13:0] pins_in,
  output logic [12:0] pins_out
);

  bertemp_seq #(.WAKE_CYCLES(WAKE_CYCLES)) sequencer (
    .clk      (pins_in[0]),
    .en       (pins_in[1]),
    .start    (pins_in[2]),
    .trip     (pins_in[3]),
    .offset   (pins_in[13:4]),
    .aen      (pins_out[0]),
    .ramp_rst (pins_out[1]),
    .done     (pins_out[2]),
    .code     (pins_out[12:3])
  );

endmodule
