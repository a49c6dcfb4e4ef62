// Stand-in for the pulse top that misbehaves on request.
`timescale 1ns/1ps

module model_pulse #(
    parameter real CSA_REST_V = 0.0, CSA_V_PER_E = 0.0, CSA_TOP_V = 0.0, TAU_F_S = 0.0, CSA_SETTLE_SHARE = 0.0,
    parameter real CSA_SETTLE_S = 0.0, CSA_RISE_S = 0.0, CIN_F = 0.0,
    parameter real PZ_RATIO = 0.0, TAU_1_S = 0.0, TAU_0_S = 0.0, SHAPER_Q = 0.0, SHAPER_V_PER_C = 0.0, OUT_REST_V = 0.0,
    parameter real OUT_LOW_V = 0.0, ENC_E = 0.0, STEP_S = 0.0,
    parameter integer SEED = 0
);

  string mode = "good";
  real zero = 0.0;

  initial begin
    void'($value$plusargs("mode=%s", mode));
    $display("baseline_mv = 660.0");
    $display("peak_mv = %f", mode == "nan" ? zero / zero : 28.3);
    $display("peaking_ns = 288.1");
    if (mode != "short") $display("gain_mv_fc = 107.9");
    if (mode == "fail") $display("FAIL peak check");
    if (mode == "fatal") $fatal(1, "stopped on request");
    $finish(0);
  end

endmodule
