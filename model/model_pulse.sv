// Single-pulse bench of the channel model, printing its height, peaking time and gain.
`timescale 1ns/1ps

module model_pulse #(
    parameter real CSA_REST_V = 0.243,
    parameter real CSA_V_PER_E = 6.4e-6,
    parameter real CSA_TOP_V = 0.95,
    parameter real TAU_F_S = 66.6e-6,
    parameter real CSA_SETTLE_SHARE = 0.0,
    parameter real CSA_SETTLE_S = 300e-9,
    parameter real CSA_RISE_S = 0.0,
    parameter real CIN_F = 1.0e-12,
    parameter real PZ_RATIO = 1.0,
    parameter real TAU_1_S = 50e-9,
    parameter real TAU_0_S = 230e-9,
    parameter real SHAPER_Q = 0.7,
    parameter real SHAPER_V_PER_C = 2.7e12,
    parameter real OUT_REST_V = 0.660,
    parameter real OUT_LOW_V = 0.15,
    parameter real ENC_E = 75.0,          // accepted for a uniform command line, the run is noiseless
    parameter real STEP_S = 1e-9,
    parameter integer SEED = 1
);

  localparam real NS = 1e-9;
  localparam real E_PER_FC = 6241.51;
  localparam real HIT_NS = 2000.0;
  localparam real END_NS = 6000.0;

  logic hit = 1'b0;
  real charge_e = 1640.0;
  real out_v, csa_out_v;

  tavrel_channel #(.CSA_REST_V(CSA_REST_V), .CSA_V_PER_E(CSA_V_PER_E), .CSA_TOP_V(CSA_TOP_V),
                   .TAU_F_S(TAU_F_S),
                   .CSA_SETTLE_SHARE(CSA_SETTLE_SHARE), .CSA_SETTLE_S(CSA_SETTLE_S), .CSA_RISE_S(CSA_RISE_S),
                   .CIN_F(CIN_F), .PZ_RATIO(PZ_RATIO), .TAU_1_S(TAU_1_S),
                   .TAU_0_S(TAU_0_S), .SHAPER_Q(SHAPER_Q), .SHAPER_V_PER_C(SHAPER_V_PER_C), .OUT_REST_V(OUT_REST_V),
                   .OUT_LOW_V(OUT_LOW_V), .ENC_E(0.0), .STEP_S(STEP_S), .SEED(SEED))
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
