// Transfer bench of the channel model, the peak of OUT over a range of charges.
`timescale 1ns/1ps

module model_transfer #(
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
    parameter integer SEED = 1,
    parameter integer POINTS = 199,       // 0.1 to 10 fC
    parameter real FIRST_FC = 0.1,
    parameter real STEP_FC = 0.05
);

  localparam real E_PER_FC = 6241.51;
  localparam real HIT_NS = 100.0;
  localparam real END_NS = 1100.0;

  logic hit = 1'b0;
  real baseline_v [0:POINTS-1];
  real low_v [0:POINTS-1];

  // CHANNELS
  // One channel per charge, all hit at once, because a channel cannot be reset between hits.
  for (genvar point = 0; point < POINTS; point++) begin : sweep
    real charge_e = (FIRST_FC + point * STEP_FC) * E_PER_FC;
    real out_v, csa_out_v;

    tavrel_channel #(.CSA_REST_V(CSA_REST_V), .CSA_V_PER_E(CSA_V_PER_E), .CSA_TOP_V(CSA_TOP_V),
                     .TAU_F_S(TAU_F_S),
                     .CSA_SETTLE_SHARE(CSA_SETTLE_SHARE), .CSA_SETTLE_S(CSA_SETTLE_S),
                     .CSA_RISE_S(CSA_RISE_S), .CIN_F(CIN_F), .PZ_RATIO(PZ_RATIO), .TAU_1_S(TAU_1_S),
                     .TAU_0_S(TAU_0_S), .SHAPER_Q(SHAPER_Q), .SHAPER_V_PER_C(SHAPER_V_PER_C), .OUT_REST_V(OUT_REST_V),
                     .OUT_LOW_V(OUT_LOW_V), .ENC_E(0.0), .STEP_S(STEP_S), .SEED(SEED))
      channel (.hit(hit), .charge_e(charge_e), .out_v(out_v), .csa_out_v(csa_out_v));

    initial low_v[point] = OUT_REST_V + 1.0;

    always @(out_v)
      if ($realtime < HIT_NS) baseline_v[point] = out_v;
      else if (out_v < low_v[point]) low_v[point] = out_v;
  end

  // RUN AND FIGURES
  initial begin
    #(HIT_NS);
    hit = 1'b1;
    #(END_NS - HIT_NS);
    for (int point = 0; point < POINTS; point++) begin
      $display("charge_fc_%0d = %.4f", point, FIRST_FC + point * STEP_FC);
      $display("peak_mv_%0d = %.5f", point, (baseline_v[point] - low_v[point]) * 1e3);
    end
    $finish(0);
  end

endmodule
