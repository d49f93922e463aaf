// ----------------------------------------------------------------------------
// bertemp_model.sv    Real-number model of the sensor
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

// ----------------------------------------------------------------------------
// Ramp and comparator timing
// ----------------------------------------------------------------------------

// Each release of the ramp arms its own timer. A reset or power-down before
// the trip disarms it, and the trip stays high until the ramp is reset.
module bertemp_trip_model (
  input  logic aen,
  input  logic ramp_rst,
  input  real  ramp_ns,
  output logic trip
);

  int unsigned armed = 0;

  // The #0 lets a ramp time computed at the same release be read.
  task automatic fire(input int unsigned id);
    #0;
    #(ramp_ns);
    if (id == armed) trip = 1'b1;
  endtask

  initial trip = 1'b0;

  always @(negedge ramp_rst) begin
    armed++;
    if (aen)
      fork
        fire(armed);
      join_none
  end

  always @(posedge ramp_rst or negedge aen) begin
    armed++;
    trip = 1'b0;
  end

endmodule

// ----------------------------------------------------------------------------
// Analog section
// ----------------------------------------------------------------------------

// The terms are fitted from block simulations at one corner and arrive as
// plusargs (+ptat_v25=0.237 and so on); a missing term stops the run. The
// tap of gain code 0 arrives the same way (+tap_base), from the TAP_BASE of
// bertemp/trim.py, so that the fit and the model share one tap law.
module bertemp_analog_model (
  input  logic       aen,
  input  logic       ramp_rst,
  input  logic [4:0] gain,
  input  real        temp_c,
  input  real        vdd,
  output logic       trip,
  output real        ramp_ns
);

  localparam real T_FIT  = 25.0;
  localparam real T_LEAK = 125.0;

  // Vptat, V: quadratic plus leakage
  real ptat_v25, ptat_slope, ptat_curv, ptat_leak, ptat_leak_k;
  // V-to-I gain, Ia = gm * Vptat, relative to 25 C
  real vi_gain25, vi_tc1, vi_tc2, vi_leak, vi_leak_k;
  // translinear product, Ib = P / Ia, relative to 25 C
  real rcp_p25, rcp_tc1, rcp_tc2, rcp_leak, rcp_leak_k;
  // threshold, Vth = (tap_base + g) * unit + zero, unit relative to 25 C
  int  tap_base;
  real th_unit25, th_unit_tc1, th_unit_tc2, th_unit_leak, th_unit_leak_k, th_zero;
  // supply, relative change per volt from the fit supply
  real sup_vdd, sup_ib25, sup_ib_tc, sup_vth25, sup_vth_tc;
  // ramp node, and the comparator's shift of the threshold and delay
  real ramp_cap25, ramp_cap_tc, cmp_kick25, cmp_kick_tc1, cmp_kick_tc2;
  real cmp_delay25, cmp_delay_tc1, cmp_delay_tc2;
  // charging current still settling at release
  real wake_at_ns, wake_lag_ns, wake_tau_ns;

  task automatic term(input string name, output real value);
    if (!$value$plusargs({name, "=%f"}, value))
      $fatal(1, "model term %s is not given", name);
  endtask

  initial begin
    if (!$value$plusargs("tap_base=%d", tap_base))
      $fatal(1, "threshold tap base is not given");
    term("ptat_v25", ptat_v25);       term("ptat_slope", ptat_slope);   term("ptat_curv", ptat_curv);
    term("ptat_leak", ptat_leak);     term("ptat_leak_k", ptat_leak_k);
    term("vi_gain25", vi_gain25);     term("vi_tc1", vi_tc1);           term("vi_tc2", vi_tc2);
    term("vi_leak", vi_leak);         term("vi_leak_k", vi_leak_k);
    term("rcp_p25", rcp_p25);         term("rcp_tc1", rcp_tc1);         term("rcp_tc2", rcp_tc2);
    term("rcp_leak", rcp_leak);       term("rcp_leak_k", rcp_leak_k);
    term("th_unit25", th_unit25);     term("th_unit_tc1", th_unit_tc1); term("th_unit_tc2", th_unit_tc2);
    term("th_unit_leak", th_unit_leak); term("th_unit_leak_k", th_unit_leak_k);
    term("th_zero", th_zero);
    term("sup_vdd", sup_vdd);         term("sup_ib25", sup_ib25);       term("sup_ib_tc", sup_ib_tc);
    term("sup_vth25", sup_vth25);     term("sup_vth_tc", sup_vth_tc);
    term("ramp_cap25", ramp_cap25);   term("ramp_cap_tc", ramp_cap_tc);
    term("cmp_kick25", cmp_kick25);   term("cmp_kick_tc1", cmp_kick_tc1);
    term("cmp_kick_tc2", cmp_kick_tc2);
    term("cmp_delay25", cmp_delay25); term("cmp_delay_tc1", cmp_delay_tc1);
    term("cmp_delay_tc2", cmp_delay_tc2);
    term("wake_at_ns", wake_at_ns);   term("wake_lag_ns", wake_lag_ns); term("wake_tau_ns", wake_tau_ns);
  end

  // Leakage grows by e every k kelvin and is given at 125 C
  function automatic real leakage(input real amount, input real kelvin, input real dt);
    return amount * $exp((dt - (T_LEAK - T_FIT)) / kelvin);
  endfunction

  // Transfer
  function automatic real vptat(input real dt);
    return ptat_v25 + ptat_slope * dt + ptat_curv * dt * dt + leakage(ptat_leak, ptat_leak_k, dt);
  endfunction

  function automatic real ia(input real dt);
    return vptat(dt) * vi_gain25
           * (1.0 + vi_tc1 * dt + vi_tc2 * dt * dt + leakage(vi_leak, vi_leak_k, dt));
  endfunction

  function automatic real ib(input real dt, input real supply);
    return rcp_p25 * (1.0 + rcp_tc1 * dt + rcp_tc2 * dt * dt + leakage(rcp_leak, rcp_leak_k, dt))
           / ia(dt) * (1.0 + (sup_ib25 + sup_ib_tc * dt) * (supply - sup_vdd));
  endfunction

  function automatic real vth(input real dt, input real supply, input int code);
    real unit;
    unit = th_unit25 * (1.0 + th_unit_tc1 * dt + th_unit_tc2 * dt * dt
                        + leakage(th_unit_leak, th_unit_leak_k, dt));
    return ((tap_base + code) * unit + th_zero) * (1.0 + (sup_vth25 + sup_vth_tc * dt) * (supply - sup_vdd));
  endfunction

  // Ramp time from release to trip, ns
  function automatic real ramp_time(input real temp, input real supply, input int code,
                                    input real awake_ns);
    real dt, cap, kick, cross_ns, delay_ns, lag_ns;
    dt       = temp - T_FIT;
    cap      = ramp_cap25 * (1.0 + ramp_cap_tc * dt);
    kick     = cmp_kick25 + cmp_kick_tc1 * dt + cmp_kick_tc2 * dt * dt;
    cross_ns = cap * (vth(dt, supply, code) + kick) / ib(dt, supply) * 1.0e9;
    delay_ns = cmp_delay25 + cmp_delay_tc1 * dt + cmp_delay_tc2 * dt * dt;
    lag_ns   = wake_lag_ns * $exp(-(awake_ns - wake_at_ns) / wake_tau_ns);
    return cross_ns + delay_ns + lag_ns;
  endfunction

  // Release
  realtime woke_at;

  always @(posedge aen) woke_at = $realtime;

  always @(negedge ramp_rst)
    if (aen) ramp_ns = ramp_time(temp_c, vdd, gain, $realtime - woke_at);

  bertemp_trip_model comparator (
    .aen      (aen),
    .ramp_rst (ramp_rst),
    .ramp_ns  (ramp_ns),
    .trip     (trip)
  );

endmodule

// ----------------------------------------------------------------------------
// Sensor
// ----------------------------------------------------------------------------

module bertemp_model #(
  parameter int unsigned WAKE_CYCLES = bertemp_pkg::WAKE_CYCLES
) (
  input  logic       clk,
  input  logic       en,
  input  logic       start,
  input  logic [4:0] gain,
  input  logic [9:0] offset,
  input  real        temp_c,
  input  real        vdd,
  output logic       done,
  output logic [9:0] code,
  output real        ramp_ns
);

  logic aen, ramp_rst, trip;

  bertemp_seq #(.WAKE_CYCLES(WAKE_CYCLES)) sequencer (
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

  bertemp_analog_model analog (
    .aen      (aen),
    .ramp_rst (ramp_rst),
    .gain     (gain),
    .temp_c   (temp_c),
    .vdd      (vdd),
    .trip     (trip),
    .ramp_ns  (ramp_ns)
  );

endmodule
