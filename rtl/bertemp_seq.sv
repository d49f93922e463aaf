// ----------------------------------------------------------------------------
// bertemp_seq.sv    Conversion sequencer and ramp counter
// ----------------------------------------------------------------------------

module bertemp_seq #(
  parameter int unsigned WAKE_CYCLES = 160
) (
  input  logic       clk,
  input  logic       en,
  input  logic       start,
  input  logic       trip,
  input  logic [9:0] offset,
  output logic       aen,
  output logic       ramp_rst,
  output logic       done,
  output logic [9:0] code
);

  typedef enum logic [1:0] {
    IDLE  = 2'b00,
    WAKE  = 2'b01,
    COUNT = 2'b11,
    DONE  = 2'b10
  } state_t;

  localparam logic [10:0] ELAPSED_MAX = 11'h7ff;
  localparam logic signed [12:0] ACC_MAX = 13'sh0fff;

  // Reset synchroniser
  // en low resets every register at once; release waits two clock edges.
  logic [1:0] reset_pipe;
  logic       rst_n;

  always_ff @(posedge clk or negedge en) begin
    if (!en) reset_pipe <= 2'b00;
    else     reset_pipe <= {reset_pipe[0], 1'b1};
  end

  assign rst_n = reset_pipe[1];

  // Input synchronisers
  logic [2:0] start_pipe;
  logic [1:0] trip_pipe;
  logic       start_edge;
  logic       trip_sync;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      start_pipe <= 3'b000;
      trip_pipe  <= 2'b00;
    end else begin
      start_pipe <= {start_pipe[1:0], start};
      trip_pipe  <= {trip_pipe[0], trip};
    end
  end

  assign start_edge = start_pipe[1] & ~start_pipe[2];
  assign trip_sync  = trip_pipe[1];

  // State machine
  // aen and ramp_rst follow the state one clock late on leaving COUNT, so the
  // code and done settle at the pins before the ramp is reset and the bias cut.
  state_t             state, state_next;
  logic        [10:0] elapsed;
  logic signed [12:0] acc;
  logic               wake_end, timeout;

  assign wake_end = (elapsed == 11'(WAKE_CYCLES - 1));
  assign timeout  = (elapsed == ELAPSED_MAX);

  always_comb begin
    state_next = state;
    case (state)
      IDLE:    if (start_edge)           state_next = WAKE;
      WAKE:    if (wake_end)             state_next = COUNT;
      COUNT:   if (trip_sync || timeout) state_next = DONE;
      DONE:    if (start_edge)           state_next = WAKE;
      default:                           state_next = IDLE;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state    <= IDLE;
      aen      <= 1'b0;
      ramp_rst <= 1'b1;
      done     <= 1'b0;
    end else begin
      state    <= state_next;
      aen      <= (state_next == WAKE) || (state_next == COUNT) || (state == COUNT);
      ramp_rst <= (state_next != COUNT) && (state != COUNT);
      done     <= (state_next == DONE);
    end
  end

  // Elapsed-cycle counter
  // Cleared on every state change, so it times WAKE and the COUNT time-out.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)                   elapsed <= '0;
    else if (state_next != state) elapsed <= '0;
    else if (state == WAKE || state == COUNT) elapsed <= elapsed + 11'd1;
  end

  // Code accumulator
  // Preloaded with the signed offset at the end of WAKE, then one count per
  // cycle of the ramp, saturating at the top of its 13-bit range.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      acc <= '0;
    else if (state == WAKE && wake_end)
      acc <= 13'(signed'(offset));
    else if (state == COUNT && state_next == COUNT && acc != ACC_MAX)
      acc <= acc + 13'sd1;
  end

  // Output clamp
  // The code pins stay low until done, so they do not toggle while counting.
  logic [9:0] clamped;

  always_comb begin
    if (acc < 0)              clamped = 10'd0;
    else if (acc > 13'sd1023) clamped = 10'd1023;
    else                      clamped = acc[9:0];
  end

  assign code = done ? clamped : 10'd0;

endmodule
