// Rate bench of the channel model, the pulse heights of a random train of hits.
`timescale 1ns/1ps

module model_rate #(
`include "tavrel_parameters.svh"
    ,
    parameter integer HIT_SEED = 1
);

  localparam real NS = 1e-9;
  localparam real EDGE_NS = 1e-3;
  localparam real PROBE_NS = STEP_S / NS;
  localparam real SETTLE_NS = 20.0 * TAU_F_S / NS;

  // A train of 2000 hits at 1 kHz lasts 2 s, too long for a 1 ns grid. The noise is off and the
  // model is exact between events, so the channel runs a 10 us grid and the bench reads OUT with
  // zero-charge edges at STEP_S through each peaking window.
  localparam real GRID_S = 10e-6;

  logic hit = 1'b0;
  real charge_e = 0.0;
  real out_v, csa_out_v;

  tavrel_channel #(
      `include "tavrel_overrides.svh"
      , .ENC_E(0.0), .STEP_S(GRID_S), .SEED(SEED))
    channel (.hit(hit), .charge_e(charge_e), .out_v(out_v), .csa_out_v(csa_out_v));

  integer seed = HIT_SEED;
  real rate_hz, electrons;
  integer hits;
  real hit_ns [];
  real low_v [];

  // Poisson arrivals
  function real interval_ns();
    real uniform;
    uniform = ({$random(seed)} + 0.5) / 4294967296.0;
    return -$ln(uniform) / rate_hz / NS;
  endfunction

  // hit or probe, OUT is read one edge later
  task strike(input real at_ns, input real charge);
    if (at_ns > $realtime) #(at_ns - $realtime);
    charge_e = charge;
    hit = 1'b1;
    #(EDGE_NS);
    hit = 1'b0;
  endtask

  // RUN
  real window_ns, rest_v, lone_v, start_ns, next_ns, probe_ns, height, sum, square_sum, mean, spread;
  integer count, open, off;

  initial begin
    if (!$value$plusargs("rate_hz=%f", rate_hz) || !(rate_hz > 0.0))
      $fatal(1, "model_rate: a positive +rate_hz=<Hz> is needed");
    if (!$value$plusargs("hits=%d", hits)) hits = 2000;
    if (!$value$plusargs("charge_e=%f", electrons)) electrons = 1640.0;
    if (hits < 2) $fatal(1, "model_rate: +hits=%0d, at least 2 are needed", hits);
    hit_ns = new[hits];
    low_v = new[hits];

    // lone hit, the window twice its peaking time
    #1000.0;
    window_ns = 2.0 * channel.peak_s / NS;
    rest_v = out_v;
    strike(1000.0, electrons);
    lone_v = out_v;
    for (probe_ns = 1000.0 + PROBE_NS; probe_ns <= 1000.0 + window_ns; probe_ns += PROBE_NS) begin
      strike(probe_ns, 0.0);
      if (out_v < lone_v) lone_v = out_v;
    end

    // random train, every open window takes the lowest OUT it sees
    start_ns = 1000.0 + SETTLE_NS;
    next_ns = start_ns + interval_ns();
    count = 0;
    open = 0;
    while (open < hits) begin
      if (count < hits && (open == count || next_ns <= probe_ns)) begin
        strike(next_ns, electrons);
        hit_ns[count] = next_ns;
        low_v[count] = out_v;
        probe_ns = next_ns;
        count++;
        next_ns += interval_ns();
      end else
        strike(probe_ns, 0.0);
      for (int index = open; index < count; index++)
        if (out_v < low_v[index]) low_v[index] = out_v;
      probe_ns += PROBE_NS;
      while (open < count && probe_ns > hit_ns[open] + window_ns) open++;
    end

    // FIGURES
    sum = 0.0;
    square_sum = 0.0;
    off = 0;
    for (int index = 0; index < hits; index++) begin
      height = (rest_v - low_v[index]) / (rest_v - lone_v);
      sum += height;
      square_sum += height * height;
      if (height > 1.05 || height < 0.95) off++;
    end
    mean = sum / hits;
    spread = square_sum / hits - mean * mean;
    spread = spread > 0.0 ? $sqrt(spread) : 0.0;  // rounding can leave equal heights a tiny negative variance
    $display("rate_hz = %g", rate_hz);
    $display("train_rate_hz = %g", (hits - 1) / ((hit_ns[hits - 1] - hit_ns[0]) * NS));
    $display("lone_mv = %.4f", (rest_v - lone_v) * 1e3);
    $display("mean_pct = %.3f", mean * 100.0);
    $display("rms_pct = %.3f", spread * 100.0);
    $display("off_5pct_pct = %.2f", off * 100.0 / hits);
    $finish(0);
  end

endmodule
