// ----------------------------------------------------------------------------
// bertemp_seq.sv    Conversion sequencer and ramp counter
// ----------------------------------------------------------------------------

module bertemp_seq #(
  parameter int unsigned WAKE_CYCLES = bertemp_pkg::WAKE_CYCLES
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

  localparam int unsigned TIMEOUT_COUNTS = bertemp_pkg::TIMEOUT_COUNTS;

  if (WAKE_CYCLES < 2 || WAKE_CYCLES > 4096) begin : wake_range
    $error("WAKE_CYCLES must lie between 2 and 4096");
  end

  // Clock gates
  // Only the first start flop runs on the free clock. The control registers
  // are clocked when one of them is about to change, the trip synchroniser
  // and the counter's low bits in WAKE and COUNT, and the middle and top
  // counter bits on the carries into them. No gate drives more than eight
  // flip-flops, so the clock needs no tree.
  logic clk_control, clk_count, clk_count_mid, clk_count_top;
  logic control_enable, count_enable, count_mid_enable, count_top_enable;

  bertemp_clock_gate control_gate (
    .clk    (clk),
    .enable (control_enable),
    .gclk   (clk_control)
  );

  bertemp_clock_gate count_gate (
    .clk    (clk),
    .enable (count_enable),
    .gclk   (clk_count)
  );

  bertemp_clock_gate count_mid_gate (
    .clk    (clk),
    .enable (count_mid_enable),
    .gclk   (clk_count_mid)
  );

  bertemp_clock_gate count_top_gate (
    .clk    (clk),
    .enable (count_top_enable),
    .gclk   (clk_count_top)
  );

  // Reset synchroniser
  // en low resets every register at once; release waits two clock edges.
  logic [1:0] reset_pipe;
  logic       rst_n;

  always_ff @(posedge clk_control or negedge en) begin
    if (!en) reset_pipe <= 2'b00;
    else     reset_pipe <= {reset_pipe[0], 1'b1};
  end

  assign rst_n = reset_pipe[1];

  // Input synchronisers
  logic [2:0] start_pipe;
  logic [1:0] trip_pipe;
  logic       start_edge, start_moving;
  logic       trip_sync;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) start_pipe[0] <= 1'b0;
    else        start_pipe[0] <= start;
  end

  always_ff @(posedge clk_control or negedge rst_n) begin
    if (!rst_n) start_pipe[2:1] <= 2'b00;
    else        start_pipe[2:1] <= start_pipe[1:0];
  end

  always_ff @(posedge clk_count or negedge rst_n) begin
    if (!rst_n) trip_pipe <= 2'b00;
    else        trip_pipe <= {trip_pipe[0], trip};
  end

  assign start_edge   = start_pipe[1] & ~start_pipe[2];
  assign start_moving = (start_pipe[0] ^ start_pipe[1]) | (start_pipe[1] ^ start_pipe[2]);
  assign trip_sync    = trip_pipe[1];

  // State machine
  // aen and ramp_rst follow the state one clock late on leaving COUNT, so the
  // code and done settle at the pins before the ramp is reset and the bias cut.
  // done is decoded from the state. Every move into or out of DONE changes
  // the decode exactly once, whichever state bit settles first, so done does
  // not glitch.
  state_t       state, state_next;
  logic         aen_next, ramp_rst_next;
  logic signed [12:0] acc, acc_next, target;
  logic         at_target;

  always_comb begin
    state_next = state;
    case (state)
      IDLE:    if (start_edge) state_next = WAKE;
      WAKE:    if (at_target)  state_next = COUNT;
      COUNT:   if (trip_sync || at_target) state_next = DONE;
      DONE:    if (start_edge) state_next = WAKE;
      default:                 state_next = IDLE;
    endcase
  end

  assign aen_next      = (state_next == WAKE) || (state_next == COUNT) || (state == COUNT);
  assign ramp_rst_next = (state_next != COUNT) && (state != COUNT);
  assign done          = (state == DONE);

  assign control_enable = !rst_n || start_moving ||
                          ({state_next, aen_next, ramp_rst_next} != {state, aen, ramp_rst});

  always_ff @(posedge clk_control or negedge rst_n) begin
    if (!rst_n) begin
      state    <= IDLE;
      aen      <= 1'b0;
      ramp_rst <= 1'b1;
    end else begin
      state    <= state_next;
      aen      <= aen_next;
      ramp_rst <= ramp_rst_next;
    end
  end

  // Counter
  // One counter times WAKE from zero, is then preloaded with the signed
  // offset, and counts the ramp. The time-out falls when it has counted
  // TIMEOUT_COUNTS past the offset, so the offset pin must hold still while
  // counting.
  logic acc_clear, acc_preload, acc_step;

  assign target    = (state == WAKE) ? 13'(WAKE_CYCLES - 1)
                                     : 13'(signed'(offset)) + 13'(TIMEOUT_COUNTS);
  assign at_target = (acc == target);

  assign acc_clear   = (state_next == WAKE) && (state != WAKE);
  assign acc_preload = (state == WAKE) && at_target;
  assign acc_step    = (state == WAKE) || (state == COUNT && state_next == COUNT);

  always_comb begin
    acc_next = acc;
    if (acc_clear)        acc_next = '0;
    else if (acc_preload) acc_next = 13'(signed'(offset));
    else if (acc_step)    acc_next = acc + 13'sd1;
  end

  assign count_enable     = (state == WAKE) || (state == COUNT) || acc_clear;
  assign count_mid_enable = count_enable && (acc_clear || acc_preload || (&acc[2:0]));
  assign count_top_enable = count_enable && (acc_clear || acc_preload || (&acc[7:0]));

  always_ff @(posedge clk_count or negedge rst_n) begin
    if (!rst_n) acc[2:0] <= '0;
    else        acc[2:0] <= acc_next[2:0];
  end

  always_ff @(posedge clk_count_mid or negedge rst_n) begin
    if (!rst_n) acc[7:3] <= '0;
    else        acc[7:3] <= acc_next[7:3];
  end

  always_ff @(posedge clk_count_top or negedge rst_n) begin
    if (!rst_n) acc[12:8] <= '0;
    else        acc[12:8] <= acc_next[12:8];
  end

  // Output clamp
  logic [9:0] clamped;

  always_comb begin
    if (acc < 0)              clamped = 10'd0;
    else if (acc > 13'sd1023) clamped = 10'd1023;
    else                      clamped = acc[9:0];
  end

  // Bow correction
  // Every code below 25 C loses one count for each threshold above it, the
  // rounded bow of the trimmed transfer (bertemp/bow.py). The comparators see
  // zero until done, so they do not toggle while counting.
  localparam int unsigned BOW_STEPS = bertemp_pkg::BOW_STEPS;
  localparam int unsigned BOW_WIDTH = $clog2(BOW_STEPS + 1);

  logic [9:0]           settled;
  logic [BOW_WIDTH-1:0] bow;

  assign settled = done ? clamped : 10'd0;

  always_comb begin
    bow = '0;
    for (int i = 0; i < BOW_STEPS; i++)
      if (settled < bertemp_pkg::BOW_THRESHOLDS[10*i +: 10]) bow = bow + 1'b1;
  end

  assign code = (settled > 10'(bow)) ? settled - 10'(bow) : 10'd0;

endmodule
