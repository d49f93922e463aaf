// ----------------------------------------------------------------------------
// model_convert.sv    One conversion of the real-number model
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

// The pins move at the times of benches/convert.sp: en at 0.5 us, start at
// 1.5 us, clock rising from 0. Temperature, supply and pins come as
// plusargs, with the model's terms.
module model_convert;

  localparam real PERIOD_NS = 125.0;

  logic       clk = 1'b0;
  logic       en = 1'b0;
  logic       start = 1'b0;
  logic [4:0] gain;
  logic [9:0] offset;
  logic       done;
  logic [9:0] code;
  real        temp_c, vdd, ramp_ns;
  int         gain_code, offset_code;

  bertemp_model dut (
    .clk     (clk),
    .en      (en),
    .start   (start),
    .gain    (gain),
    .offset  (offset),
    .temp_c  (temp_c),
    .vdd     (vdd),
    .done    (done),
    .code    (code),
    .ramp_ns (ramp_ns)
  );

  always #(PERIOD_NS / 2) clk = ~clk;

  initial begin
    if (!$value$plusargs("temp_c=%f", temp_c)) $fatal(1, "temp_c is not given");
    if (!$value$plusargs("vdd=%f", vdd))       $fatal(1, "vdd is not given");
    if (!$value$plusargs("gain=%d", gain_code)) $fatal(1, "gain is not given");
    if (!$value$plusargs("offset=%d", offset_code)) $fatal(1, "offset is not given");
    if (gain_code < 0 || gain_code > 31) $fatal(1, "gain %0d is outside 0 to 31", gain_code);
    if (offset_code < -512 || offset_code > 511) $fatal(1, "offset %0d is outside -512 to 511", offset_code);
    gain   = gain_code[4:0];
    offset = offset_code[9:0];

    #500  en = 1'b1;
    #1000 start = 1'b1;

    // 460 us, as the transistor conversion
    fork : wait_done
      begin
        @(posedge done);
        #1;
        $display("code = %0d", code);
        $display("ramp_ns = %.4f", ramp_ns);
        $display("ramp_counts = %.6f", ramp_ns / PERIOD_NS);
      end
      begin
        #458500;
        $fatal(1, "done never rose");
      end
    join_any
    disable wait_done;
    $finish;
  end

endmodule
