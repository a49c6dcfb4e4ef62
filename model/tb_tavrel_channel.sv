// Self-checking testbench of the channel model against its closed forms.
`timescale 1ns/1ps

module tb_tavrel_channel;

  localparam real NS = 1e-9;
  localparam real REST_V = 0.25;
  localparam real V_PER_E = 5e-6;
  localparam real TOP_V = 0.95;
  localparam real TAU_F = 50e-6;
  localparam real CIN = 1e-12;
  localparam real T1 = 300e-9;
  localparam real T2 = 200e-9;
  localparam real V_PER_C = 2e12;
  localparam real OUT_REST = 0.6;
  localparam real OUT_LOW = 0.1;
  localparam real GAIN_V_PER_E = V_PER_E * CIN * V_PER_C;  // 10 uV per electron
  localparam real LATE_SHARE = 0.1;
  localparam real LATE_TAU = 100e-9;

  // The noise channels have ten times shorter poles, because 200 us of samples then pin the rms
  // to about 1.3 % (one sigma) where the 300 ns shaper would need 2 ms.
  localparam real NOISE_T1 = 30e-9;
  localparam real NOISE_T2 = 20e-9;
  localparam real ENC = 100.0;
  localparam real NOISE_START_NS = 2000.0;
  localparam real NOISE_END_NS = 202000.0;

  // CHANNELS
  logic hit_main = 0, hit_over = 0, hit_under = 0, hit_late = 0, hit_none = 0;
  real charge_main = 0.0, charge_over = 0.0, charge_under = 0.0, charge_late = 0.0, charge_none = 0.0;
  real out_main, csa_main, out_over, csa_over, out_under, csa_under, out_late, csa_late;
  real out_noise, csa_noise, out_same, csa_same, out_other, csa_other;

  tavrel_channel #(.CSA_REST_V(REST_V), .CSA_V_PER_E(V_PER_E), .CSA_TOP_V(TOP_V), .TAU_F_S(TAU_F),
                   .CIN_F(CIN), .PZ_RATIO(1.0), .TAU_1_S(T1), .TAU_2_S(T2), .SHAPER_V_PER_C(V_PER_C),
                   .OUT_REST_V(OUT_REST), .OUT_LOW_V(OUT_LOW), .ENC_E(0.0), .STEP_S(1e-9))
    main (.hit(hit_main), .charge_e(charge_main), .out_v(out_main), .csa_out_v(csa_main));

  tavrel_channel #(.CSA_REST_V(REST_V), .CSA_V_PER_E(V_PER_E), .CSA_TOP_V(TOP_V), .TAU_F_S(TAU_F),
                   .CIN_F(CIN), .PZ_RATIO(1.05), .TAU_1_S(T1), .TAU_2_S(T2), .SHAPER_V_PER_C(V_PER_C),
                   .OUT_REST_V(OUT_REST), .OUT_LOW_V(OUT_LOW), .ENC_E(0.0), .STEP_S(1e-9))
    over (.hit(hit_over), .charge_e(charge_over), .out_v(out_over), .csa_out_v(csa_over));

  tavrel_channel #(.CSA_REST_V(REST_V), .CSA_V_PER_E(V_PER_E), .CSA_TOP_V(TOP_V), .TAU_F_S(TAU_F),
                   .CIN_F(CIN), .PZ_RATIO(0.95), .TAU_1_S(T1), .TAU_2_S(T2), .SHAPER_V_PER_C(V_PER_C),
                   .OUT_REST_V(OUT_REST), .OUT_LOW_V(OUT_LOW), .ENC_E(0.0), .STEP_S(1e-9))
    under (.hit(hit_under), .charge_e(charge_under), .out_v(out_under), .csa_out_v(csa_under));

  tavrel_channel #(.CSA_REST_V(REST_V), .CSA_V_PER_E(V_PER_E), .CSA_TOP_V(TOP_V), .TAU_F_S(TAU_F),
                   .CSA_SETTLE_SHARE(LATE_SHARE), .CSA_SETTLE_S(LATE_TAU), .CIN_F(CIN), .PZ_RATIO(1.0),
                   .TAU_1_S(T1), .TAU_2_S(T2), .SHAPER_V_PER_C(V_PER_C), .OUT_REST_V(OUT_REST),
                   .OUT_LOW_V(OUT_LOW), .ENC_E(0.0), .STEP_S(1e-9))
    late (.hit(hit_late), .charge_e(charge_late), .out_v(out_late), .csa_out_v(csa_late));

  tavrel_channel #(.CSA_REST_V(REST_V), .CSA_V_PER_E(V_PER_E), .TAU_F_S(TAU_F), .CIN_F(CIN),
                   .TAU_1_S(NOISE_T1), .TAU_2_S(NOISE_T2), .SHAPER_V_PER_C(V_PER_C), .OUT_REST_V(OUT_REST),
                   .ENC_E(ENC), .STEP_S(1e-9), .SEED(5))
    noise (.hit(hit_none), .charge_e(charge_none), .out_v(out_noise), .csa_out_v(csa_noise));

  tavrel_channel #(.CSA_REST_V(REST_V), .CSA_V_PER_E(V_PER_E), .TAU_F_S(TAU_F), .CIN_F(CIN),
                   .TAU_1_S(NOISE_T1), .TAU_2_S(NOISE_T2), .SHAPER_V_PER_C(V_PER_C), .OUT_REST_V(OUT_REST),
                   .ENC_E(ENC), .STEP_S(1e-9), .SEED(5))
    same (.hit(hit_none), .charge_e(charge_none), .out_v(out_same), .csa_out_v(csa_same));

  tavrel_channel #(.CSA_REST_V(REST_V), .CSA_V_PER_E(V_PER_E), .TAU_F_S(TAU_F), .CIN_F(CIN),
                   .TAU_1_S(NOISE_T1), .TAU_2_S(NOISE_T2), .SHAPER_V_PER_C(V_PER_C), .OUT_REST_V(OUT_REST),
                   .ENC_E(ENC), .STEP_S(1e-9), .SEED(6))
    other (.hit(hit_none), .charge_e(charge_none), .out_v(out_other), .csa_out_v(csa_other));

  // CLOSED FORMS
  function automatic real peak_s(input real tau_1, input real tau_2);
    return $ln(tau_1 / tau_2) * tau_1 * tau_2 / (tau_1 - tau_2);
  endfunction

  function automatic real response(input real t_s, input real tau_1, input real tau_2);
    return t_s <= 0.0 ? 0.0 : ($exp(-t_s / tau_1) - $exp(-t_s / tau_2)) / (tau_1 - tau_2);
  endfunction

  // unit peak
  function automatic real shape(input real t_s);
    return response(t_s, T1, T2) / response(peak_s(T1, T2), T1, T2);
  endfunction

  // response to a current exp(-t/tau_s) / tau_s, through both poles
  function automatic real overlap(input real t_s, input real tau_a, input real tau_s);
    return ($exp(-t_s / tau_s) - $exp(-t_s / tau_a)) / (1.0 / tau_a - 1.0 / tau_s);
  endfunction

  function automatic real late_shape(input real t_s);
    real settled;
    if (t_s <= 0.0) return 0.0;
    settled = (overlap(t_s, T1, LATE_TAU) - overlap(t_s, T2, LATE_TAU)) / (LATE_TAU * (T1 - T2));
    return ((1.0 - LATE_SHARE) * response(t_s, T1, T2) + LATE_SHARE * settled) / response(peak_s(T1, T2), T1, T2);
  endfunction

  // OUT from the pole-zero tail current, once the pulse itself has decayed
  function automatic real tail_v(input real ratio, input real electrons, input real since_s);
    real current;
    current = (ratio - 1.0) * electrons * V_PER_E * CIN / TAU_F * $exp(-since_s / TAU_F);
    return -V_PER_C / response(peak_s(T1, T2), T1, T2) * current / ((1.0 - T1 / TAU_F) * (1.0 - T2 / TAU_F));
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
          csa_late != csa_late || out_noise != out_noise ||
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
      check($sformatf("late share, OUT %0.0f ns after the hit (V)", pile_ns[k] - 10000.0), out_late, want, 2e-6);
    end
    want = REST_V + 2000.0 * V_PER_E * ($exp(-450e-9 / TAU_F) - LATE_SHARE * $exp(-450e-9 / LATE_TAU));
    check("late share, CSA_OUT 450 ns after the hit (V)", csa_late, want, 1e-9);
    wait_until(3000.5);
    check_share("lone peak (V)", OUT_REST - lone_low, 2000.0 * GAIN_V_PER_E, 0.005);
    check("lone peaking time (ns)", lone_low_ns - 1000.0, peak_s(T1, T2) / NS, 2.0);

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
