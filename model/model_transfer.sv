// Transfer bench of the channel model, the peak of OUT over a range of charges.
`timescale 1ns/1ps

module model_transfer #(
`include "tavrel_parameters.svh"
    ,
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

    tavrel_channel #(
        `include "tavrel_overrides.svh"
        , .ENC_E(0.0), .STEP_S(STEP_S), .SEED(SEED))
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
