// Real-number model of the Tavrel channel from the detector hit to CSA_OUT and OUT.
`timescale 1ns/1ps

// Real-valued ports and arithmetic make this a simulation model only, never synthesised.
module tavrel_channel #(
    parameter real CSA_REST_V = 0.243,
    parameter real CSA_V_PER_E = 6.4e-6,
    parameter real CSA_TOP_V = 0.95,
    parameter real TAU_F_S = 66.6e-6,
    parameter real CSA_SETTLE_SHARE = 0.0,  // share of the step that arrives late, under the shaper's load
    parameter real CSA_SETTLE_S = 300e-9,
    parameter real CIN_F = 1.0e-12,       // shaper charge per volt of CSA step
    parameter real PZ_RATIO = 1.0,        // replica charge over step charge
    parameter real TAU_1_S = 350e-9,      // CR pole
    parameter real TAU_2_S = 240e-9,      // RC pole
    parameter real SHAPER_V_PER_C = 2.7e12,
    parameter real OUT_REST_V = 0.660,
    parameter real OUT_LOW_V = 0.15,
    parameter real ENC_E = 75.0,          // 0 turns the noise off
    parameter real STEP_S = 1e-9,
    parameter integer SEED = 1
) (
    input  logic hit,                     // rising edge injects charge_e
    input  real  charge_e,
    output real  out_v,
    output real  csa_out_v
);

  localparam real NS = 1e-9;

  // SHAPER PEAK
  localparam real T1 = TAU_1_S;
  localparam real T2 = TAU_2_S;
  localparam real TF = TAU_F_S;
  localparam real TS = CSA_SETTLE_S;
  localparam logic SETTLES = CSA_SETTLE_SHARE != 0.0;
  localparam real SETTLE_1 = SETTLES ? TS / (TS - T1) : 0.0;
  localparam real SETTLE_2 = SETTLES ? TS / (TS - T2) : 0.0;
  localparam real PEAK_S = $ln(T1 / T2) * T1 * T2 / (T1 - T2);
  localparam real PEAK_RESPONSE = ($exp(-PEAK_S / T1) - $exp(-PEAK_S / T2)) / (T1 - T2);
  localparam real OUT_V_PER_A = SHAPER_V_PER_C / PEAK_RESPONSE;

  // NOISE KICK
  // White charge at the shaper input with the channel's rms, not the channel's own spectrum.
  localparam real FALL_1 = $exp(-STEP_S / T1);
  localparam real FALL_2 = $exp(-STEP_S / T2);
  localparam real SHAPE_SUM = (1.0 / (1.0 - FALL_1 * FALL_1) - 2.0 / (1.0 - FALL_1 * FALL_2)
                               + 1.0 / (1.0 - FALL_2 * FALL_2)) / ((T1 - T2) * PEAK_RESPONSE) ** 2;
  localparam integer NORMAL_SCALE = 1_000_000;  // $dist_normal returns an integer
  localparam real KICK_A = ENC_E / $sqrt(SHAPE_SUM) * CSA_V_PER_E * CIN_F / T1 / NORMAL_SCALE;

  // STATES
  real csa_step = 0.0;                    // CSA_OUT above rest, volts
  real csa_late = 0.0;                    // part of the step still to arrive, volts
  real tail = 0.0;                        // pole-zero error current, amperes
  real late = 0.0;                        // current of the late part of the step, amperes
  real node_1 = 0.0;                      // after the CR pole
  real node_2 = 0.0;                      // after the RC pole, drives OUT
  real state_s = 0.0;                     // time the states refer to
  integer seed = SEED;

  function automatic real now_s();
    return $realtime * NS;
  endfunction

  function automatic logic near(input real x, input real y);
    return x - y < 1e-3 * y && y - x < 1e-3 * y;
  endfunction

  // exact solution over any interval
  task automatic advance(input real time_s);
    real dt, e1, e2, ef, es, forced, settling, free;
    dt = time_s - state_s;
    if (dt > 0.0) begin
      e1 = $exp(-dt / T1);
      e2 = $exp(-dt / T2);
      ef = $exp(-dt / TF);
      es = $exp(-dt / TS);
      forced = tail * TF / (TF - T1);
      settling = late * SETTLE_1;
      free = node_1 - forced - settling;
      node_2 = node_2 * e2 + free * T1 / (T1 - T2) * (e1 - e2) + forced * TF / (TF - T2) * (ef - e2)
               + settling * SETTLE_2 * (es - e2);
      node_1 = free * e1 + forced * ef + settling * es;
      tail = tail * ef;
      late = late * es;
      csa_step = csa_step * ef;
      csa_late = csa_late * es;
      state_s = time_s;
    end
  endtask

  task automatic refresh();
    csa_out_v = CSA_REST_V + csa_step - csa_late;
    out_v = OUT_REST_V - OUT_V_PER_A * node_2;
    if (out_v < OUT_LOW_V) out_v = OUT_LOW_V;
  endtask

  // HIT
  always @(posedge hit) begin : inject
    real step_v, charge_c;
    advance(now_s());
    step_v = CSA_V_PER_E * charge_e;
    if (step_v > CSA_TOP_V - CSA_REST_V - csa_step) step_v = CSA_TOP_V - CSA_REST_V - csa_step;
    csa_step = csa_step + step_v;
    csa_late = csa_late + CSA_SETTLE_SHARE * step_v;
    charge_c = CIN_F * step_v;
    node_1 = node_1 + (1.0 - CSA_SETTLE_SHARE) * charge_c / T1;
    late = late + CSA_SETTLE_SHARE * charge_c / TS;
    tail = tail + (PZ_RATIO - 1.0) * charge_c / TF;
    refresh();
  end

  // GRID AND NOISE
  initial begin
    if (!(T1 > 0.0 && T2 > 0.0 && TF > 0.0 && TS > 0.0 && STEP_S > 0.0))
      $fatal(1, "tavrel_channel: TAU_1_S, TAU_2_S, TAU_F_S, CSA_SETTLE_S and STEP_S must be positive");
    if (near(T2, T1) || near(TF, T1) || near(TF, T2) || (SETTLES && (near(TS, T1) || near(TS, T2))))
      $fatal(1, "tavrel_channel: TAU_2_S, TAU_F_S and CSA_SETTLE_S (%g, %g, %g) must differ from the poles %s",
             T2, TF, TS, "by 0.1 % or more, because the exact solution divides by their differences");
    refresh();

    forever begin
      #(STEP_S / NS);
      advance(now_s());
      if (ENC_E > 0.0)
        node_1 = node_1 + KICK_A * $dist_normal(seed, 0, NORMAL_SCALE);
      refresh();
    end
  end

endmodule
