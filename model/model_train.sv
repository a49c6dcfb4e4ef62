// Train bench of the channel model, the heights of a periodic train of hits.
`timescale 1ns/1ps

module model_train #(
`include "tavrel_parameters.svh"
);

  localparam real NS = 1e-9;
  localparam real FIRST_NS = 2000.0;

  logic hit = 1'b0;
  real charge_e = 1640.0;
  real out_v, csa_out_v;

  tavrel_channel #(
      `include "tavrel_overrides.svh"
      , .ENC_E(0.0), .STEP_S(STEP_S), .SEED(SEED))
    channel (.hit(hit), .charge_e(charge_e), .out_v(out_v), .csa_out_v(csa_out_v));

  real period_ns, window_ns, rest_v, low_v;
  integer hits;

  initial begin
    if (!$value$plusargs("period_ns=%f", period_ns) || !(period_ns > 0.0))
      $fatal(1, "model_train: a positive +period_ns=<ns> is needed");
    if (!$value$plusargs("hits=%d", hits) || hits < 1) $fatal(1, "model_train: +hits=<count> is needed");
    void'($value$plusargs("charge_e=%f", charge_e));
    window_ns = 2.0 * channel.peak_s / NS;
    if (window_ns > period_ns) $fatal(1, "model_train: the period is shorter than twice the peaking time");

    // every height from OUT at rest before the train
    #(FIRST_NS - 100.0);
    rest_v = out_v;
    for (int index = 0; index < hits; index++) begin
      #(FIRST_NS + index * period_ns - $realtime);
      hit = 1'b1;
      low_v = out_v;
      repeat ($rtoi(window_ns / (STEP_S / NS))) begin
        #(STEP_S / NS);
        if (out_v < low_v) low_v = out_v;
      end
      hit = 1'b0;
      $display("height_mv_%0d = %.4f", index, (rest_v - low_v) * 1e3);
    end
    $finish(0);
  end

endmodule
