// Self-checking testbench of the channel model against its closed forms.
`timescale 1ns/1ps

module tb_tavrel_channel;

  localparam real NS = 1e-9;
  localparam real REST_V = 0.25;
  localparam real V_PER_E = 5e-6;
  localparam real TOP_V = 0.95;
  localparam real TAU_F = 50e-6;
  localparam real CIN = 1e-12;
  // The pole pair has Q = 0.4, so it is two real poles of 200 and 50 ns and every response
  // below has a closed form as a sum of exponentials.
  localparam real T1 = 300e-9;
  localparam real TA = 200e-9;
  localparam real TB = 50e-9;
  localparam real T0 = 100e-9;
  localparam real Q = 0.4;
  localparam real V_PER_C = 2e12;
  localparam real OUT_REST = 0.6;
  localparam real OUT_LOW = 0.1;
  localparam real GAIN_V_PER_E = V_PER_E * CIN * V_PER_C;  // 10 uV per electron
  localparam real LATE_SHARE = 0.1;
  localparam real LATE_TAU = 100e-9;
  localparam real RISE_TAU = 20e-9;

  // The noise channels have poles of 5, 4 and 1 ns, so 40 us of samples hold about 4000
  // independent ones and pin the rms to about 1.1 % (one sigma).
  localparam real NOISE_T1 = 5e-9;
  localparam real NOISE_T0 = 2e-9;
  // A pair with Q = 1.5 rings, and OUT crosses its baseline after the pulse.
  localparam real RING_T1 = 100e-9;
  localparam real RING_T0 = 150e-9;
  localparam real RING_Q = 1.5;
  localparam real ENC = 100.0;
  localparam real NOISE_START_NS = 2000.0;
  localparam real NOISE_END_NS = 42000.0;

  // CHANNELS
  logic hit_main = 0, hit_over = 0, hit_under = 0, hit_late = 0, hit_none = 0;
  real charge_main = 0.0, charge_over = 0.0, charge_under = 0.0, charge_late = 0.0, charge_none = 0.0;
  real out_main, csa_main, out_over, csa_over, out_under, csa_under, out_late, csa_late, out_ring, csa_ring;
  real out_noise, csa_noise, out_same, csa_same, out_other, csa_other;

  tavrel_channel #(.CSA_REST_V(REST_V), .CSA_V_PER_E(V_PER_E), .CSA_TOP_V(TOP_V), .TAU_F_S(TAU_F),
                   .CIN_F(CIN), .PZ_RATIO(1.0), .TAU_1_S(T1), .TAU_0_S(T0), .SHAPER_Q(Q), .SHAPER_V_PER_C(V_PER_C),
                   .OUT_REST_V(OUT_REST), .OUT_LOW_V(OUT_LOW), .ENC_E(0.0), .STEP_S(1e-9))
    main (.hit(hit_main), .charge_e(charge_main), .out_v(out_main), .csa_out_v(csa_main));

  tavrel_channel #(.CSA_REST_V(REST_V), .CSA_V_PER_E(V_PER_E), .CSA_TOP_V(TOP_V), .TAU_F_S(TAU_F),
                   .CIN_F(CIN), .PZ_RATIO(1.05), .TAU_1_S(T1), .TAU_0_S(T0), .SHAPER_Q(Q), .SHAPER_V_PER_C(V_PER_C),
                   .OUT_REST_V(OUT_REST), .OUT_LOW_V(OUT_LOW), .ENC_E(0.0), .STEP_S(1e-9))
    over (.hit(hit_over), .charge_e(charge_over), .out_v(out_over), .csa_out_v(csa_over));

  tavrel_channel #(.CSA_REST_V(REST_V), .CSA_V_PER_E(V_PER_E), .CSA_TOP_V(TOP_V), .TAU_F_S(TAU_F),
                   .CIN_F(CIN), .PZ_RATIO(0.95), .TAU_1_S(T1), .TAU_0_S(T0), .SHAPER_Q(Q), .SHAPER_V_PER_C(V_PER_C),
                   .OUT_REST_V(OUT_REST), .OUT_LOW_V(OUT_LOW), .ENC_E(0.0), .STEP_S(1e-9))
    under (.hit(hit_under), .charge_e(charge_under), .out_v(out_under), .csa_out_v(csa_under));

  tavrel_channel #(.CSA_REST_V(REST_V), .CSA_V_PER_E(V_PER_E), .CSA_TOP_V(TOP_V), .TAU_F_S(TAU_F),
                   .CSA_SETTLE_SHARE(LATE_SHARE), .CSA_SETTLE_S(LATE_TAU), .CSA_RISE_S(RISE_TAU), .CIN_F(CIN),
                   .PZ_RATIO(1.0),
                   .TAU_1_S(T1), .TAU_0_S(T0), .SHAPER_Q(Q), .SHAPER_V_PER_C(V_PER_C), .OUT_REST_V(OUT_REST),
                   .OUT_LOW_V(OUT_LOW), .ENC_E(0.0), .STEP_S(1e-9))
    late (.hit(hit_late), .charge_e(charge_late), .out_v(out_late), .csa_out_v(csa_late));

  tavrel_channel #(.CSA_REST_V(REST_V), .CSA_V_PER_E(V_PER_E), .CSA_TOP_V(TOP_V), .TAU_F_S(TAU_F),
                   .CIN_F(CIN), .PZ_RATIO(1.0), .TAU_1_S(RING_T1), .TAU_0_S(RING_T0), .SHAPER_Q(RING_Q),
                   .SHAPER_V_PER_C(V_PER_C), .OUT_REST_V(OUT_REST), .OUT_LOW_V(OUT_LOW), .ENC_E(0.0),
                   .STEP_S(1e-9))
    ring (.hit(hit_late), .charge_e(charge_late), .out_v(out_ring), .csa_out_v(csa_ring));

  tavrel_channel #(.CSA_REST_V(REST_V), .CSA_V_PER_E(V_PER_E), .TAU_F_S(TAU_F), .CIN_F(CIN),
                   .TAU_1_S(NOISE_T1), .TAU_0_S(NOISE_T0), .SHAPER_Q(Q), .SHAPER_V_PER_C(V_PER_C), .OUT_REST_V(OUT_REST),
                   .ENC_E(ENC), .STEP_S(1e-9), .SEED(5))
    noise (.hit(hit_none), .charge_e(charge_none), .out_v(out_noise), .csa_out_v(csa_noise));

  tavrel_channel #(.CSA_REST_V(REST_V), .CSA_V_PER_E(V_PER_E), .TAU_F_S(TAU_F), .CIN_F(CIN),
                   .TAU_1_S(NOISE_T1), .TAU_0_S(NOISE_T0), .SHAPER_Q(Q), .SHAPER_V_PER_C(V_PER_C), .OUT_REST_V(OUT_REST),
                   .ENC_E(ENC), .STEP_S(1e-9), .SEED(5))
    same (.hit(hit_none), .charge_e(charge_none), .out_v(out_same), .csa_out_v(csa_same));

  tavrel_channel #(.CSA_REST_V(REST_V), .CSA_V_PER_E(V_PER_E), .TAU_F_S(TAU_F), .CIN_F(CIN),
                   .TAU_1_S(NOISE_T1), .TAU_0_S(NOISE_T0), .SHAPER_Q(Q), .SHAPER_V_PER_C(V_PER_C), .OUT_REST_V(OUT_REST),
                   .ENC_E(ENC), .STEP_S(1e-9), .SEED(6))
    other (.hit(hit_none), .charge_e(charge_none), .out_v(out_other), .csa_out_v(csa_other));

  // CLOSED FORMS
  // Unit-charge response of a cascade of unit-gain real poles, the last 0 when absent:
  // h(t) = sum of tau_i^(n-2) exp(-t/tau_i) / prod over j != i of (tau_i - tau_j).
  function automatic real cascade(input real t_s, input real tau_a, input real tau_b, input real tau_c,
                                  input real tau_d);
    real taus [0:3];
    real sum, term;
    integer n, i, j;
    if (t_s <= 0.0) return 0.0;
    taus[0] = tau_a;
    taus[1] = tau_b;
    taus[2] = tau_c;
    taus[3] = tau_d;
    n = tau_d > 0.0 ? 4 : 3;
    sum = 0.0;
    for (i = 0; i < n; i = i + 1) begin
      term = taus[i] ** (n - 2) * $exp(-t_s / taus[i]);
      for (j = 0; j < n; j = j + 1)
        if (j != i) term = term / (taus[i] - taus[j]);
      sum = sum + term;
    end
    return sum;
  endfunction

  function automatic real response(input real t_s);
    return cascade(t_s, T1, TA, TB, 0.0);
  endfunction

  // real pole and a ringing pair, exp(-a t)(B cos w t + C sin w t) with h(0) = h'(0) = 0
  function automatic real ring_response(input real t_s);
    real pole, decay, ringing, weight;
    if (t_s <= 0.0) return 0.0;
    pole = -1.0 / RING_T1;
    decay = 1.0 / (2.0 * RING_Q * RING_T0);
    ringing = $sqrt(1.0 - 1.0 / (4.0 * RING_Q * RING_Q)) / RING_T0;
    weight = 1.0 / (RING_T1 * RING_T0 * RING_T0 * ((pole + decay) ** 2 + ringing ** 2));
    return weight * ($exp(pole * t_s) - $exp(-decay * t_s) * ($cos(ringing * t_s)
                     + (decay + pole) / ringing * $sin(ringing * t_s)));
  endfunction

  // peak time by a 0.1 ns scan and a parabola, for either shaper
  function automatic real peak_s(input logic ringing);
    real best, value, earlier, later, step;
    integer n, index;
    step = 0.1e-9;
    best = 0.0;
    index = 1;
    for (n = 1; n < 20000; n = n + 1) begin
      value = ringing ? ring_response(n * step) : response(n * step);
      if (value > best) begin
        best = value;
        index = n;
      end
    end
    earlier = ringing ? ring_response((index - 1) * step) : response((index - 1) * step);
    later = ringing ? ring_response((index + 1) * step) : response((index + 1) * step);
    return (index + 0.5 * (earlier - later) / (earlier - 2.0 * best + later)) * step;
  endfunction

  // unit peak
  function automatic real shape(input real t_s);
    return response(t_s) / response(peak_s(1'b0));
  endfunction

  function automatic real ring_shape(input real t_s);
    return ring_response(t_s) / ring_response(peak_s(1'b1));
  endfunction

  // a share of the charge as a current exp(-t/tau) / tau adds the current's own pole
  function automatic real late_shape(input real t_s);
    return ((1.0 - LATE_SHARE) * cascade(t_s, RISE_TAU, T1, TA, TB) + LATE_SHARE * cascade(t_s, LATE_TAU, T1, TA, TB))
           / response(peak_s(1'b0));
  endfunction

  // OUT from the pole-zero tail current, once the pulse itself has decayed
  function automatic real tail_v(input real ratio, input real electrons, input real since_s);
    real current;
    current = (ratio - 1.0) * electrons * V_PER_E * CIN / TAU_F * $exp(-since_s / TAU_F);
    return -V_PER_C / response(peak_s(1'b0)) * current
           / ((1.0 - T1 / TAU_F) * (1.0 - TA / TAU_F) * (1.0 - TB / TAU_F));
  endfunction

  // CHECKS
  integer failures = 0;

  task automatic check(input string name, input real got, input real want, input real tolerance);
    if (got != got || !(got - want <= tolerance && want - got <= tolerance)) begin
      $display("FAIL %s: %g, expected %g +- %g", name, got, want, tolerance);
      failures = failures + 1;
    end else
      $display("PASS %s: %g, expected %g +- %g", name, got, want, tolerance);
  endtask

  task automatic check_share(input string name, input real got, input real want, input real share);
    check(name, got, want, share * (want < 0.0 ? -want : want));
  endtask

  task automatic wait_until(input real time_ns);
    if (time_ns < $realtime) $fatal(1, "testbench steps back in time to %g ns", time_ns);
    #(time_ns - $realtime);
  endtask

  // SAMPLING
  real lone_low = OUT_REST, lone_low_ns = 0.0, clip_low = OUT_REST, lowest = OUT_REST;
  real noise_sum = 0.0;
  integer noise_count = 0, seed_mismatches = 0, seed_matches = 0, bad_values = 0;

  // Samples fall half a step after the grid, where every output holds its grid value.
  initial begin
    #0.5;
    forever begin
      if (out_main != out_main || csa_main != csa_main || out_over != out_over || csa_over != csa_over ||
          out_under != out_under || csa_under != csa_under || out_late != out_late ||
          csa_late != csa_late || out_ring != out_ring || csa_ring != csa_ring || out_noise != out_noise ||
          csa_noise != csa_noise || out_same != out_same || out_other != out_other)
        bad_values = bad_values + 1;
      if ($realtime > 1000.0 && $realtime < 3000.0 && out_main < lone_low) begin
        lone_low = out_main;
        lone_low_ns = $realtime - 0.5;
      end
      if ($realtime > 20000.0 && $realtime < 22000.0 && out_main < clip_low) clip_low = out_main;
      if (out_main < lowest) lowest = out_main;
      if ($realtime > NOISE_START_NS && $realtime < NOISE_END_NS) begin
        noise_sum = noise_sum + (out_noise - OUT_REST) ** 2;
        noise_count = noise_count + 1;
        if (out_same != out_noise) seed_mismatches = seed_mismatches + 1;
        if (out_other == out_noise) seed_matches = seed_matches + 1;
      end
      #1;
    end
  end

  // STIMULUS AND CHECKS
  real pile_ns [0:4];
  real want;
  integer k;

  initial begin
    pile_ns[0] = 10100.0;
    pile_ns[1] = 10200.0;
    pile_ns[2] = 10300.0;
    pile_ns[3] = 10450.0;
    pile_ns[4] = 10800.0;

    // lone hits
    wait_until(1000.0);
    charge_main = 2000.0;
    charge_over = 20000.0;
    charge_under = 20000.0;
    charge_late = 2000.0;
    {hit_main, hit_over, hit_under, hit_late} = 4'b1111;
    {hit_main, hit_over, hit_under, hit_late} <= #0.2 4'b0000;

    // late share of the step
    for (k = 0; k < 4; k = k + 1) begin
      wait_until(1000.5 + pile_ns[k] - 10000.0);
      want = OUT_REST - GAIN_V_PER_E * 2000.0 * late_shape((pile_ns[k] - 10000.0) * NS);
      check($sformatf("late share and rise, OUT %0.0f ns after the hit (V)", pile_ns[k] - 10000.0), out_late, want, 2e-6);
      want = OUT_REST - GAIN_V_PER_E * 2000.0 * ring_shape((pile_ns[k] - 10000.0) * NS);
      check($sformatf("ringing pair, OUT %0.0f ns after the hit (V)", pile_ns[k] - 10000.0), out_ring, want, 2e-6);
    end
    want = REST_V + 2000.0 * V_PER_E * ($exp(-450e-9 / TAU_F) - LATE_SHARE * $exp(-450e-9 / LATE_TAU)
                                        - (1.0 - LATE_SHARE) * $exp(-450e-9 / RISE_TAU));
    check("late share and rise, CSA_OUT 450 ns after the hit (V)", csa_late, want, 1e-9);
    wait_until(1800.5);
    want = OUT_REST - GAIN_V_PER_E * 2000.0 * ring_shape(800e-9);
    check("ringing pair, OUT above its baseline 800 ns after the hit (V)", out_ring, want, 2e-6);
    check("ringing pair, overshoot is positive", out_ring > OUT_REST + 1e-5 ? 1.0 : 0.0, 1.0, 0.0);
    wait_until(3000.5);
    check_share("lone peak (V)", OUT_REST - lone_low, 2000.0 * GAIN_V_PER_E, 0.005);
    check("lone peaking time (ns)", lone_low_ns - 1000.0, peak_s(1'b0) / NS, 2.0);

    // return to baseline and pole-zero tail
    wait_until(6000.5);
    check("baseline 5 us after the hit, PZ 1 (V)", out_main, OUT_REST, 1e-6);
    check_share("tail 5 us after the hit, PZ 1.05 (V)", out_over - OUT_REST, tail_v(1.05, 20000.0, 5e-6), 0.01);
    check_share("tail 5 us after the hit, PZ 0.95 (V)", out_under - OUT_REST, tail_v(0.95, 20000.0, 5e-6), 0.01);

    // pile-up, the second hit off the grid
    wait_until(10000.0);
    hit_main = 1;
    hit_main <= #0.2 0;
    charge_main <= #150.3 1500.0;
    hit_main <= #150.3 1;
    hit_main <= #150.5 0;
    for (k = 0; k < 5; k = k + 1) begin
      wait_until(pile_ns[k] + 0.5);
      want = OUT_REST - GAIN_V_PER_E * (2000.0 * shape((pile_ns[k] - 10000.0) * NS)
                                        + 1500.0 * shape((pile_ns[k] - 10150.3) * NS));
      check($sformatf("pile-up at %0.0f ns (V)", pile_ns[k]), out_main, want, 2e-6);
    end

    // swing limits
    wait_until(20000.0);
    charge_main = 200000.0;
    hit_main = 1;
    hit_main <= #0.2 0;
    wait_until(20000.5);
    check("CSA_OUT at its top (V)", csa_main, TOP_V, 1e-9);
    wait_until(22000.5);
    check("OUT at its low limit (V)", clip_low, OUT_LOW, 1e-9);
    wait_until(26000.5);
    check_share("tail 25 us after the hit, PZ 1.05 (V)", out_over - OUT_REST, tail_v(1.05, 20000.0, 25e-6), 0.01);
    wait_until(30000.5);
    check("CSA_OUT 10 us after the top (V)", csa_main, REST_V + (TOP_V - REST_V) * $exp(-10e-6 / TAU_F), 1e-6);

    // noise
    wait_until(NOISE_END_NS + 0.5);
    check_share("noise rms (V)", $sqrt(noise_sum / noise_count), ENC * GAIN_V_PER_E, 0.05);
    check("samples differing at the same seed", seed_mismatches, 0.0, 0.0);
    check("samples equal at another seed", seed_matches, 0.0, 0.0);
    check("lowest OUT of the run (V)", lowest, OUT_LOW, 1e-9);
    check("unknown or NaN samples", bad_values, 0.0, 0.0);

    if (failures == 0) $display("TB PASS");
    else begin
      $display("TB FAIL");
      $fatal(1, "%0d checks failed", failures);
    end
    $finish(0);
  end

endmodule
