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
    parameter real CSA_RISE_S = 0.0,        // the step's fast edge as one pole, 0 for a sharp edge
    parameter real CIN_F = 1.0e-12,       // shaper charge per volt of CSA step
    parameter real PZ_RATIO = 1.0,        // replica charge over step charge
    parameter real TAU_1_S = 50e-9,       // real pole at the shaper input
    parameter real TAU_0_S = 230e-9,      // pole pair, one over its natural frequency
    parameter real SHAPER_Q = 0.7,        // pole pair quality factor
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
  localparam integer N = 6;
  localparam integer TAIL = 0, LATE = 1, RISE = 2, NODE = 3, PAIR = 4, SLOPE = 5;
  localparam integer TAYLOR_TERMS = 16;
  localparam integer RESPONSE_STEPS = 1_000_000;  // longest response summed for the noise
  localparam integer NORMAL_SCALE = 1_000_000;    // $dist_normal returns an integer

  // STATE EQUATIONS
  // Between events dx/dt = A x, with x = {tail, late, rise, node, pair, slope}:
  //   tail'  = -tail / TAU_F_S                    pole-zero error current
  //   late'  = -late / CSA_SETTLE_S               current of the step's late share
  //   rise'  = -rise / CSA_RISE_S                 current of the step's fast edge
  //   node'  = (tail + late + rise - node) / TAU_1_S
  //   pair'  = slope
  //   slope' = (node - pair) / TAU_0_S^2 - slope / (SHAPER_Q TAU_0_S)
  // and OUT = OUT_REST_V - R pair. A charge q at the shaper input adds q / TAU_1_S to node.
  real a_matrix [0:N*N-1];
  real step_matrix [0:N*N-1];             // exp(A STEP_S)
  real jump_matrix [0:N*N-1];             // exp(A dt) for an event off the grid
  real fine_matrix [0:N*N-1];             // exp(A dt) on the grid that finds the peak
  real term [0:N*N-1];
  real product [0:N*N-1];
  real x [0:N-1];
  real moved [0:N-1];

  real out_v_per_a;                       // R, so a lone small hit peaks at SHAPER_V_PER_C q
  real peak_s;                            // peaking time of a lone small hit
  real jump_s = -1.0;                     // interval jump_matrix was made for
  real kick_a;                            // node kick per unit normal sample
  real csa_step = 0.0;                    // CSA_OUT above rest, volts
  real csa_late = 0.0;                    // part of the step still to arrive, volts
  real csa_rise = 0.0;                    // part of the fast edge still to arrive, volts
  real state_s = 0.0;                     // time the states refer to
  integer seed = SEED;

  function automatic real now_s();
    return $realtime * NS;
  endfunction

  // MATRIX EXPONENTIAL
  // Taylor series of A dt / 2^k, squared k times, into jump_matrix.
  task exponential(input real dt);
    real norm, row;
    integer squarings, i, j, k, n;
    norm = 0.0;
    for (i = 0; i < N; i = i + 1) begin
      row = 0.0;
      for (j = 0; j < N; j = j + 1) row = row + (a_matrix[i*N+j] < 0.0 ? -a_matrix[i*N+j] : a_matrix[i*N+j]);
      if (row > norm) norm = row;
    end
    norm = norm * dt;
    squarings = 0;
    while (norm > 0.5) begin
      norm = norm / 2.0;
      squarings = squarings + 1;
    end

    for (i = 0; i < N * N; i = i + 1) begin
      jump_matrix[i] = (i % (N + 1) == 0) ? 1.0 : 0.0;
      term[i] = jump_matrix[i];
    end
    for (n = 1; n <= TAYLOR_TERMS; n = n + 1) begin
      for (i = 0; i < N; i = i + 1)
        for (j = 0; j < N; j = j + 1) begin
          product[i*N+j] = 0.0;
          for (k = 0; k < N; k = k + 1)
            product[i*N+j] = product[i*N+j] + term[i*N+k] * a_matrix[k*N+j] * dt / (2.0 ** squarings) / n;
        end
      for (i = 0; i < N * N; i = i + 1) begin
        term[i] = product[i];
        jump_matrix[i] = jump_matrix[i] + term[i];
      end
    end

    for (n = 0; n < squarings; n = n + 1) begin
      for (i = 0; i < N; i = i + 1)
        for (j = 0; j < N; j = j + 1) begin
          product[i*N+j] = 0.0;
          for (k = 0; k < N; k = k + 1) product[i*N+j] = product[i*N+j] + jump_matrix[i*N+k] * jump_matrix[k*N+j];
        end
      for (i = 0; i < N * N; i = i + 1) jump_matrix[i] = product[i];
    end
  endtask

  // x = exp(A dt) x, with the grid's own matrix where dt is one step
  task advance(input real time_s);
    real dt;
    integer i, j;
    dt = time_s - state_s;
    if (dt > 0.0) begin
      if (dt - STEP_S < 1e-6 * STEP_S && STEP_S - dt < 1e-6 * STEP_S)
        for (i = 0; i < N * N; i = i + 1) product[i] = step_matrix[i];
      else begin
        // event times carry rounding, so an interval within 1 ppm of the last one reuses its matrix
        if (dt - jump_s > 1e-6 * dt || jump_s - dt > 1e-6 * dt) begin
          exponential(dt);
          jump_s = dt;
        end
        for (i = 0; i < N * N; i = i + 1) product[i] = jump_matrix[i];
      end
      for (i = 0; i < N; i = i + 1) begin
        moved[i] = 0.0;
        for (j = 0; j < N; j = j + 1) moved[i] = moved[i] + product[i*N+j] * x[j];
      end
      for (i = 0; i < N; i = i + 1) x[i] = moved[i];
      csa_step = csa_step * $exp(-dt / TAU_F_S);
      csa_late = csa_late * $exp(-dt / CSA_SETTLE_S);
      if (CSA_RISE_S > 0.0) csa_rise = csa_rise * $exp(-dt / CSA_RISE_S);
      state_s = time_s;
    end
  endtask

  task refresh();
    csa_out_v = CSA_REST_V + csa_step - csa_late - csa_rise;
    out_v = OUT_REST_V - out_v_per_a * x[PAIR];
    if (out_v < OUT_LOW_V) out_v = OUT_LOW_V;
  endtask

  // SHAPER SCALE AND NOISE KICK
  // The unit-charge response, on a grid of 1/250 of the shaper's span, gives the peak and its
  // time, refined by a parabola. The sum of its squares on the STEP_S grid sets the kick, so
  // that OUT's rms is ENC_E times the peak per electron. The kick is white charge at the
  // shaper input: OUT has the channel's rms, not its spectrum.
  task respond(input logic fine);
    integer i, j;
    for (i = 0; i < N; i = i + 1) begin
      moved[i] = 0.0;
      for (j = 0; j < N; j = j + 1) moved[i] = moved[i] + (fine ? fine_matrix[i*N+j] : step_matrix[i*N+j]) * x[j];
    end
    for (i = 0; i < N; i = i + 1) x[i] = moved[i];
  endtask

  task scale_shaper();
    real span, fine_s, peak, earlier, later, previous, curvature, squares;
    integer i, n, peak_step, steps;
    logic next_is_later;
    span = TAU_1_S + TAU_0_S / SHAPER_Q + 2.0 * SHAPER_Q * TAU_0_S + TAU_0_S;
    fine_s = span / 250.0;
    exponential(fine_s);
    for (i = 0; i < N * N; i = i + 1) fine_matrix[i] = jump_matrix[i];
    exponential(STEP_S);

    for (i = 0; i < N; i = i + 1) x[i] = 0.0;
    x[NODE] = 1.0 / TAU_1_S;
    peak = 0.0;
    peak_step = 0;
    earlier = 0.0;
    later = 0.0;
    previous = 0.0;
    next_is_later = 1'b0;
    for (n = 0; n < 500; n = n + 1) begin
      if (next_is_later) later = x[PAIR];
      next_is_later = 1'b0;
      if (x[PAIR] > peak) begin
        peak = x[PAIR];
        peak_step = n;
        earlier = previous;
        next_is_later = 1'b1;
      end
      previous = x[PAIR];
      respond(1'b1);
    end
    if (!(peak > 0.0) || peak_step >= 499) $fatal(1, "tavrel_channel: the shaper gives no pulse within its span");
    curvature = earlier - 2.0 * peak + later;
    peak_s = peak_step * fine_s;
    if (curvature < 0.0) begin
      peak_s = peak_s + 0.5 * (earlier - later) / curvature * fine_s;
      peak = peak - 0.125 * (later - earlier) ** 2 / curvature;
    end
    out_v_per_a = SHAPER_V_PER_C / peak;

    kick_a = 0.0;
    if (ENC_E > 0.0) begin
      steps = $rtoi(40.0 * span / STEP_S) + 10;
      if (steps > RESPONSE_STEPS) $fatal(1, "tavrel_channel: the noise sum needs over %0d steps", RESPONSE_STEPS);
      for (i = 0; i < N; i = i + 1) x[i] = 0.0;
      x[NODE] = 1.0 / TAU_1_S;
      squares = 0.0;
      for (n = 0; n < steps; n = n + 1) begin
        squares = squares + x[PAIR] * x[PAIR];
        respond(1'b0);
      end
      kick_a = ENC_E / $sqrt(squares / (peak * peak)) * CSA_V_PER_E * CIN_F / TAU_1_S / NORMAL_SCALE;
    end
    for (i = 0; i < N; i = i + 1) x[i] = 0.0;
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
    if (CSA_RISE_S > 0.0) begin
      csa_rise = csa_rise + (1.0 - CSA_SETTLE_SHARE) * step_v;
      x[RISE] = x[RISE] + (1.0 - CSA_SETTLE_SHARE) * charge_c / CSA_RISE_S;
    end else
      x[NODE] = x[NODE] + (1.0 - CSA_SETTLE_SHARE) * charge_c / TAU_1_S;
    x[LATE] = x[LATE] + CSA_SETTLE_SHARE * charge_c / CSA_SETTLE_S;
    x[TAIL] = x[TAIL] + (PZ_RATIO - 1.0) * charge_c / TAU_F_S;
    refresh();
  end

  // GRID AND NOISE
  integer i;

  initial begin
    if (!(TAU_F_S > 0.0 && CSA_SETTLE_S > 0.0 && CSA_RISE_S >= 0.0 && TAU_1_S > 0.0 && TAU_0_S > 0.0
          && SHAPER_Q > 0.0 && STEP_S > 0.0))
      $fatal(1, "tavrel_channel: every time constant but CSA_RISE_S, SHAPER_Q and STEP_S must be positive");
    for (i = 0; i < N * N; i = i + 1) a_matrix[i] = 0.0;
    a_matrix[TAIL*N+TAIL] = -1.0 / TAU_F_S;
    a_matrix[LATE*N+LATE] = -1.0 / CSA_SETTLE_S;
    a_matrix[NODE*N+TAIL] = 1.0 / TAU_1_S;
    a_matrix[NODE*N+LATE] = 1.0 / TAU_1_S;
    if (CSA_RISE_S > 0.0) begin
      a_matrix[RISE*N+RISE] = -1.0 / CSA_RISE_S;
      a_matrix[NODE*N+RISE] = 1.0 / TAU_1_S;
    end
    a_matrix[NODE*N+NODE] = -1.0 / TAU_1_S;
    a_matrix[PAIR*N+SLOPE] = 1.0;
    a_matrix[SLOPE*N+NODE] = 1.0 / (TAU_0_S * TAU_0_S);
    a_matrix[SLOPE*N+PAIR] = -1.0 / (TAU_0_S * TAU_0_S);
    a_matrix[SLOPE*N+SLOPE] = -1.0 / (SHAPER_Q * TAU_0_S);
    exponential(STEP_S);
    for (i = 0; i < N * N; i = i + 1) step_matrix[i] = jump_matrix[i];
    scale_shaper();
    jump_s = STEP_S;
    refresh();

    forever begin
      #(STEP_S / NS);
      advance(now_s());
      if (ENC_E > 0.0) x[NODE] = x[NODE] + kick_a * $dist_normal(seed, 0, NORMAL_SCALE);
      refresh();
    end
  end

endmodule
