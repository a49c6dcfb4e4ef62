// Single-pulse bench of the channel model, printing its height, peaking time and gain.
`timescale 1ns/1ps

module model_pulse #(
`include "tavrel_parameters.svh"
);

  localparam real NS = 1e-9;
  localparam real E_PER_FC = 6241.51;
  localparam real HIT_NS = 2000.0;
  localparam real END_NS = 6000.0;

  logic hit = 1'b0;
  real charge_e = 1640.0;
  real out_v, csa_out_v;

  tavrel_channel #(
      `include "tavrel_overrides.svh"
      , .ENC_E(0.0), .STEP_S(STEP_S), .SEED(SEED))
    channel (.hit(hit), .charge_e(charge_e), .out_v(out_v), .csa_out_v(csa_out_v));

  // PULSE SAMPLES
  // Samples fall half a step after the model's grid and are dated at the grid point.
  real baseline_v, low_v, before_v, after_v, previous_v, low_ns;
  logic take_after = 1'b0;

  initial begin
    #(STEP_S / NS / 2.0);
    low_v = OUT_REST_V + 1.0;
    forever begin
      if ($realtime < HIT_NS) baseline_v = out_v;
      else if (out_v < low_v) begin
        low_v = out_v;
        low_ns = $realtime - STEP_S / NS / 2.0;
        before_v = previous_v;
        take_after = 1'b1;
      end else if (take_after) begin
        after_v = out_v;
        take_after = 1'b0;
      end
      previous_v = out_v;
      #(STEP_S / NS);
    end
  end

  // RUN AND FIGURES
  real curvature, peaking_ns;

  initial begin
    if (STEP_S > NS) $fatal(1, "model_pulse: STEP_S = %g, the peak fit needs a grid of 1 ns or finer", STEP_S);
    void'($value$plusargs("charge_e=%f", charge_e));
    if (!(charge_e > 0.0)) $fatal(1, "model_pulse: +charge_e=%g is not a positive charge", charge_e);

    #(HIT_NS);
    hit = 1'b1;
    #(END_NS - HIT_NS);

    // vertex of the parabola through the lowest sample and its neighbours
    peaking_ns = low_ns - HIT_NS;
    curvature = before_v - 2.0 * low_v + after_v;
    if (curvature > 0.0) peaking_ns = peaking_ns + 0.5 * (before_v - after_v) / curvature * STEP_S / NS;

    $display("baseline_mv = %.4f", baseline_v * 1e3);
    $display("peak_mv = %.4f", (baseline_v - low_v) * 1e3);
    $display("peaking_ns = %.3f", peaking_ns);
    $display("gain_mv_fc = %.4f", (baseline_v - low_v) * 1e3 / (charge_e / E_PER_FC));
    $finish(0);
  end

endmodule
