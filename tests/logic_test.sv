// lawfulresidue logic: test mode with zero input against a skewed behavioural stage; the frame decoded field by field.
`timescale 1ns / 1ps

module logic_test
  import lawfulresidue_pkg::*;
#(
  parameter string NAME = "test_mode",
  parameter real   GA   = 2.04,
  parameter real   GB   = 1.96,
  parameter real   HA   = 1.04,
  parameter real   HB   = 0.96,
  parameter real   TOL  = 3.0e-3     // weights in the frame against 1/rho: a screen after N_TEST conversions
);
  localparam real AI  = HB / (HA * GB);
  localparam real BI  = HA / (HB * GA);
  localparam real ONE = 1073741824.0;                            // 2**WFRAC: the frame's weight format
  localparam logic [WAF:0] PRESET = (WAF + 1)'(1) << (WAF - 1);

  localparam realtime T    = 166.667ns;
  localparam realtime HALF = T / 2;

  logic       dclk = 1'b0, reset = 1'b0, start = 1'b0, test_en = 1'b0, hold = 1'b0;
  logic [3:0] cmp = 4'b0000;
  logic       pair_b, in_sample, zero, bzero, valid, tdo, tframe;
  logic [3:0] dacA, dacB;
  logic [9:0] code;

  lawfulresidue_logic dut (
    .dclk, .reset, .start, .test_en, .hold, .cmp, .pair_b, .in_sample, .zero, .bzero, .dacA, .dacB, .code, .valid,
    .tdo, .tframe
  );

  int failures = 0;
  int cases    = 0;
  bit done     = 1'b0;
  int shown    = 0;

  function automatic void fail(string what);
    failures++;
    if (shown < 20) $display("FAIL %s run at %0t ps: %s", NAME, $time, what);
    shown++;
  endfunction

  function automatic void check(bit ok, string what);
    cases++;
    if (!ok) fail(what);
  endfunction

  function automatic real dac_inj(logic [3:0] d);
    real d1, d2;
    d1 = d[0] ? 1.0 : (d[1] ? -1.0 : 0.0);
    d2 = d[2] ? 1.0 : (d[3] ? -1.0 : 0.0);
    return (d1 + d2) / 2.0;
  endfunction

  // ---------------------------------------------------------------- book-keeping
  real x;
  real vin = 0.6;            // on the pins; test mode samples vcm instead
  int  cnt;                  // dclk index since reset
  int  m;                    // first conversion of the window
  int  zero_from;            // first conversion with zero high
  bit  ran_r  [4];
  bit  dith_r [4][1:7];
  longint exp_upd_a, exp_upd_b, exp_hit [4];
  longint skipped, dithered1;
  int  frame_len, frame_start;
  bit  in_frame, frame_seen;
  logic [FRAME_BITS-1:0] rx;
  logic [WAF:0] snap_a, snap_b;

  task automatic edge_checks(logic [3:0] cmp_e, bit ua, bit ub, bit dith_e, logic [WAF:0] wa, logic [WAF:0] wb);
    int cyc, conv, pc, k;
    bit ex, in_win;
    cnt++;
    cyc  = cnt % int'(NCYC);
    conv = cnt / int'(NCYC);

    // Updates: passes of window conversions only (the window's first conversion runs the pass of conversion 0,
    // the first after reset, which is not in the window).
    ex = 1'b0;
    k  = 0;
    if (cyc >= 6)      begin pc = conv - 1; k = 13 - cyc; end
    else if (cyc == 0) begin pc = conv - 2; k = 1; end
    else               pc = -1;
    if (k > 0 && pc >= m) ex = ran_r[pc % 4] && dith_r[pc % 4][k];
    cases++;
    if (ua != (ex && k % 2 == 1) || ub != (ex && k % 2 == 0))
      fail($sformatf("conversion %0d, cycle %0d: update a %0b b %0b, expected %0b on step %0d", conv, cyc, ua, ub,
                     ex, k));
    if (ex && pc < m + int'(N_TEST)) begin
      if (k % 2 == 1) exp_upd_a++; else exp_upd_b++;
    end

    // Alternate step 1: every other test conversion injects 0 undithered (the first test conversion dithers).
    if (cyc == 1 && zero && conv >= zero_from) begin
      cases++;
      if ((conv - zero_from) % 2 == 1) begin
        skipped++;
        if (dacA != 4'b0000 || dith_e) fail($sformatf("conversion %0d: step 1 dacA %4b, PN drawn %0b; expected 0000, none",
                                                       conv, dacA, dith_e));
      end else begin
        dithered1++;
        if ($countones(dacA) != 1 || !dith_e) fail($sformatf("conversion %0d: step 1 dacA %4b, PN drawn %0b; expected a half injection",
                                                              conv, dacA, dith_e));
      end
    end

    // Hit counts of the window's conversions: d1..d11 at cycles 1..11, d12 at the next cycle 0.
    in_win = (cyc != 0 && conv >= m && conv < m + int'(N_TEST)) || (cyc == 0 && conv - 1 >= m && conv - 1 < m + int'(N_TEST));
    if (in_win) for (int i = 0; i < 4; i++) exp_hit[i] += cmp_e[i];

    if (cyc >= 1 && cyc <= 7) dith_r[conv % 4][cyc] = dith_e;
    if (cyc == 0) ran_r[conv % 4] = start;

    // The restart: presets at the dclk that opens the window.
    if (cyc == 0 && conv == m) check(dut.u_correlate.a_a == PRESET && dut.u_correlate.a_b == PRESET,
                                     "weights not at the presets when the window opens");

    // The frame: tframe rises at the dclk that starts cycle 1 of conversion m + N_TEST + 1.
    if (cnt == int'(NCYC) * (m + int'(N_TEST) + 1) + 1) begin
      snap_a = wa;
      snap_b = wb;
      check(tframe == 1'b1, "tframe did not rise one dclk after the window's last pass");
    end
    if (tframe) begin
      if (!in_frame) frame_start = cnt;
      in_frame = 1'b1;
      rx = {rx[FRAME_BITS-2:0], tdo};
      frame_len++;
    end else begin
      if (in_frame) frame_seen = 1'b1;
      in_frame = 1'b0;
      cases++;
      if (tdo != 1'b0) fail("tdo high outside a frame");
    end
  endtask

  task automatic one_cycle(int mid = 0);
    logic [3:0]   cmp_e;
    logic [WAF:0] wa, wb;
    bit           ua, ub, dith_e;
    if (in_sample)   x = zero ? 0.0 : (31.0 / 32.0) * vin;
    else if (pair_b) x = GB * x - HB * dac_inj(dacB);
    else             x = GA * x - HA * dac_inj(dacA);
    if (x > 1.5)  x = 1.5;
    if (x < -1.5) x = -1.5;
    cmp = {x > 0.375, x > 0.125, x > -0.125, x > -0.375};
    #6ns;
    cmp_e = cmp;
    ua = dut.u_correlate.upd_a; ub = dut.u_correlate.upd_b; dith_e = dut.u_dither.dithers;
    wa = dut.u_correlate.a_a;   wb = dut.u_correlate.a_b;
    dclk = 1'b1;
    #1ns;
    if (!reset) edge_checks(cmp_e, ua, ub, dith_e, wa, wb);
    #39ns;
    if (mid == 2) reset = 1'b0;
    #(HALF - 46ns);
    dclk = 1'b0;
    #(HALF - 6ns);
  endtask

  task automatic run_conversions(int n);
    for (int i = 0; i < n * int'(NCYC); i++) one_cycle();
  endtask

  initial begin
    real ea, eb;
    logic [15:0]   f_sync;
    logic [AW-1:0] f_a, f_b;
    logic [CW-1:0] f_ua, f_ub, f_h [4];
    x = 0.0; cnt = -1; exp_upd_a = 0; exp_upd_b = 0; skipped = 0; dithered1 = 0;
    frame_len = 0; frame_start = -1; in_frame = 1'b0; frame_seen = 1'b0; rx = '0; snap_a = '0; snap_b = '0;
    for (int i = 0; i < 4; i++) begin
      exp_hit[i] = 0; ran_r[i] = 1'b0;
      for (int k = 1; k <= 7; k++) dith_r[i][k] = 1'b0;
    end

    // Reset with test_en and start high: conversion 0 is the first after reset, so the window opens at 1 (DR9).
    m = 1;
    zero_from = 0;
    start = 1'b1;
    test_en = 1'b1;
    #5ns;
    reset = 1'b1;
    #5ns;
    one_cycle();
    one_cycle();
    one_cycle(2);
    run_conversions(int'(N_TEST) + 24);
    check(frame_seen, "no whole frame");
    check(frame_len == int'(FRAME_BITS), $sformatf("tframe high for %0d dclks, %0d bits expected", frame_len, FRAME_BITS));
    {f_sync, f_a, f_b, f_ua, f_ub, f_h[0], f_h[1], f_h[2], f_h[3]} = rx;
    ea = real'(f_a) / ONE - AI;
    eb = real'(f_b) / ONE - BI;
    $display("%s run: frame at dclk %0d: sync %h, a_A %.6f (error %.2e), a_B %.6f (error %.2e), updates %0d %0d, hits %0d %0d %0d %0d",
             NAME, frame_start, f_sync, real'(f_a) / ONE, ea, real'(f_b) / ONE, eb, f_ua, f_ub, f_h[0], f_h[1],
             f_h[2], f_h[3]);
    $display("%s run: step 1 skipped in %0d test conversions, dithered in %0d", NAME, skipped, dithered1);
    check(f_sync == SYNC, $sformatf("sync word %h, expected %h", f_sync, SYNC));
    check(f_a == AW'(snap_a >> (WAF - WFRAC)), "a_A field differs from the weight at the frame's start");
    check(f_b == AW'(snap_b >> (WAF - WFRAC)), "a_B field differs from the weight at the frame's start");
    check(snap_a != PRESET && snap_b != PRESET, "a weight did not move in the window (DR1)");
    check((ea < 0 ? -ea : ea) <= TOL, $sformatf("a_A in the frame %.2e from 1/rho_A", ea));
    check((eb < 0 ? -eb : eb) <= TOL, $sformatf("a_B in the frame %.2e from 1/rho_B", eb));
    check(f_ua == CW'(exp_upd_a) && f_ub == CW'(exp_upd_b),
          $sformatf("update counts %0d %0d, expected %0d %0d", f_ua, f_ub, exp_upd_a, exp_upd_b));
    check(f_ua > 0 && f_ub > 0, "an update count is zero (DR1)");
    for (int i = 0; i < 4; i++)
      check(f_h[i] == CW'(exp_hit[i]), $sformatf("comparator %0d count %0d, expected %0d", i, f_h[i], exp_hit[i]));

    // Leaving and re-entering test mode: the window restarts from the presets.
    test_en = 1'b0;
    run_conversions(6);
    check(tframe == 1'b0 && tdo == 1'b0, "tframe or tdo high in normal mode");
    test_en = 1'b1;
    m = cnt / int'(NCYC) + 1;
    zero_from = m;
    run_conversions(4);
    check(dut.u_correlate.a_a != PRESET || dut.u_correlate.a_b != PRESET, "no update after the window reopened");
    done = 1'b1;
  end

endmodule
