// lawfulresidue logic: correlator runs against a skewed behavioural stage from reset weights.
`timescale 1ns / 1ps

module logic_conv
  import lawfulresidue_pkg::*;
#(
  parameter string NAME  = "conv",
  parameter real   GA    = 2.04,        // pair A at +2 %, g - h = 1
  parameter real   GB    = 1.96,        // pair B at -2 %
  parameter real   HA    = 1.04,
  parameter real   HB    = 0.96,
  parameter int    NCONV = 1 << 20,     // conversions of the convergence run (the specification's INL run)
  parameter real   TOL   = 2.0e-4       // final weight error
);
  // Ideal weights 1/rho: rho_A = hA gB / hB, rho_B = hB gA / hA.
  localparam real AI    = HB / (HA * GB);
  localparam real BI    = HA / (HB * GA);
  localparam real SCALE = GA / (2.0 * HA);
  localparam real ONE   = 4294967296.0;                       // 2**WAF
  localparam logic [WAF:0] PRESET = (WAF + 1)'(1) << (WAF - 1); // reset weights 0.5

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

  function automatic void check(bit ok, string what);
    cases++;
    if (!ok) begin
      failures++;
      if (shown < 20) $display("FAIL %s run at %0t ps: %s", NAME, $time, what);
      shown++;
    end
  endfunction

  // ---------------------------------------------------------------- stage and input
  real         x, vin;
  logic [31:0] rng = 32'h1234_5678;

  function automatic real dac_inj(logic [3:0] d);
    real d1, d2;
    d1 = d[0] ? 1.0 : (d[1] ? -1.0 : 0.0);
    d2 = d[2] ? 1.0 : (d[3] ? -1.0 : 0.0);
    return (d1 + d2) / 2.0;
  endfunction

  // Uniform in [-1, 1) from a 32-bit xorshift.
  function automatic real next_vin();
    rng ^= rng << 13;
    rng ^= rng >> 17;
    rng ^= rng << 5;
    return (real'(rng) / 2147483648.0) - 1.0;
  endfunction

  // ---------------------------------------------------------------- book-keeping (ring of four conversions)
  int  cnt;                 // dclk index since reset
  bit  ran_r  [4];
  bit  dith_r [4][1:7];     // step k of the conversion dithered (t = 1..3)
  real x1_r   [4];
  longint n_upd_a, n_upd_b, n_exp_a, n_exp_b;
  int  code_checks;
  int  worst_code;
  bit  code_window;

  task automatic edge_checks(logic [3:0] cmp_e, bit start_e, bit hold_e, bit ua, bit ub,
                             logic [WAF:0] wa, logic [WAF:0] wb);
    int cyc, conv, pc, k, c, e;
    bit ex;
    cnt++;
    cyc  = cnt % int'(NCYC);
    conv = cnt / int'(NCYC);

    // Expected update at this dclk: step k of the pass of conversion pc, if pc ran and step k dithered.
    ex = 1'b0;
    k  = 0;
    if (cyc >= 6)       begin pc = conv - 1; k = 13 - cyc; end
    else if (cyc == 0)  begin pc = conv - 2; k = 1; end
    else                pc = -1;
    if (k > 0 && pc >= 0) ex = ran_r[pc % 4] && dith_r[pc % 4][k] && !hold_e;
    if (ua) n_upd_a++;
    if (ub) n_upd_b++;
    if (ex && k % 2 == 1) n_exp_a++;
    if (ex && k % 2 == 0) n_exp_b++;
    check(ua == (ex && k % 2 == 1) && ub == (ex && k % 2 == 0),
          $sformatf("conversion %0d, cycle %0d: update a %0b b %0b, expected %0b on step %0d", conv, cyc, ua, ub,
                    ex, k));
    if (hold_e) check(dut.u_correlate.a_a == wa && dut.u_correlate.a_b == wb, "a weight moved while hold is high");

    if (cyc >= 1 && cyc <= 7) dith_r[conv % 4][cyc] = ($countones(cmp_e) >= 1 && $countones(cmp_e) <= 3);
    if (cyc == 0) ran_r[conv % 4] = start_e;

    // Codes once the weights have settled: within 1 LSB of the stage input.
    if (cyc == 0 && conv >= 3 && ran_r[(conv - 2) % 4] && ran_r[(conv - 3) % 4] && code_window) begin
      c = int'($floor(512.0 + 512.0 * SCALE * x1_r[(conv - 2) % 4] + 0.5));
      c = c < 0 ? 0 : (c > 1023 ? 1023 : c);
      e = int'(code) - c;
      e = e < 0 ? -e : e;
      if (e > worst_code) worst_code = e;
      code_checks++;
      check(valid && e <= 1, $sformatf("settled code %0d, stage input gives %0d", code, c));
    end
  endtask

  task automatic one_cycle(int mid = 0);
    logic [3:0]   cmp_e;
    logic [WAF:0] wa, wb;
    bit           start_e, hold_e, ua, ub;
    int           conv;
    // clk rise: the comparators latch on what the stage produced in the cycle now ending
    if (in_sample) begin
      conv = (cnt + 1) / int'(NCYC);
      x = zero ? 0.0 : (31.0 / 32.0) * vin;
      x1_r[conv % 4] = x;
    end else if (pair_b) x = GB * x - HB * dac_inj(dacB);
    else                 x = GA * x - HA * dac_inj(dacA);
    if (x > 1.5)  x = 1.5;
    if (x < -1.5) x = -1.5;
    cmp = {x > 0.375, x > 0.125, x > -0.125, x > -0.375};
    #6ns;
    cmp_e = cmp; start_e = start; hold_e = hold;
    ua = dut.u_correlate.upd_a; ub = dut.u_correlate.upd_b;
    wa = dut.u_correlate.a_a;   wb = dut.u_correlate.a_b;
    dclk = 1'b1;
    #1ns;
    if (!reset) edge_checks(cmp_e, start_e, hold_e, ua, ub, wa, wb);
    #39ns;
    if (mid == 2) reset = 1'b0;
    #(HALF - 46ns);
    dclk = 1'b0;
    #(HALF - 6ns);
  endtask

  // Conversions with a fresh input level each (set before the clk rise of the next cycle 0).
  task automatic convert(int n);
    for (int i = 0; i < n; i++) begin
      vin = next_vin();
      do one_cycle(); while (cnt % int'(NCYC) != int'(NCYC) - 1);
    end
  endtask

  function automatic real wr(logic [WAF:0] w);
    return real'(w) / ONE;
  endfunction

  initial begin
    logic [WAF:0] ha, hb;
    real ea, eb;
    x = 0.0; vin = 0.0; cnt = -1; n_upd_a = 0; n_upd_b = 0; n_exp_a = 0; n_exp_b = 0;
    code_checks = 0; worst_code = 0; code_window = 1'b0;
    for (int i = 0; i < 4; i++) begin
      ran_r[i] = 1'b0; x1_r[i] = 0.0;
      for (int k = 1; k <= 7; k++) dith_r[i][k] = 1'b0;
    end

    // Reset, start high, hold low: the first conversion's pass covers one that never ran (DR9).
    start = 1'b1;
    #5ns;
    reset = 1'b1;
    #5ns;
    one_cycle();
    one_cycle();
    one_cycle(2);
    convert(1);
    check(dut.u_correlate.a_a == PRESET && dut.u_correlate.a_b == PRESET,
          "a weight moved during the first conversion after reset");
    convert(3);
    check(n_upd_a > 0 && n_upd_b > 0, "no update in the conversions after the first");

    // Hold: frozen for 40 conversions (checked at every dclk), then moving again when released.
    for (int i = 0; i < 5; i++) one_cycle();
    hold = 1'b1;
    convert(40);
    ha = dut.u_correlate.a_a; hb = dut.u_correlate.a_b;
    for (int i = 0; i < 5; i++) one_cycle();
    hold = 1'b0;
    convert(8);
    check(dut.u_correlate.a_a != ha && dut.u_correlate.a_b != hb, "weights still after hold fell");

    // start low for three conversions: no update for the passes of conversions that did not run, nor during the
    // first conversion after start rises (checked at every dclk against the book-keeping).
    for (int i = 0; i < 3; i++) one_cycle();
    start = 1'b0;
    convert(3);
    start = 1'b1;
    convert(4);

    // Convergence from reset weights.
    convert(NCONV - 64 - 4096);
    code_window = 1'b1;
    convert(4096);
    code_window = 1'b0;
    ea = wr(dut.u_correlate.a_a) - AI;
    eb = wr(dut.u_correlate.a_b) - BI;
    $display("%s run: after %0d conversions a_A %.7f (1/rho_A %.7f, error %.2e), a_B %.7f (1/rho_B %.7f, error %.2e)",
             NAME, NCONV, wr(dut.u_correlate.a_a), AI, ea, wr(dut.u_correlate.a_b), BI, eb);
    $display("%s run: updates a %0d b %0d (%.3f, %.3f a conversion), %0d settled codes, worst %0d LSB", NAME,
             n_upd_a, n_upd_b, real'(n_upd_a) / NCONV, real'(n_upd_b) / NCONV, code_checks, worst_code);
    check((ea < 0 ? -ea : ea) <= TOL, $sformatf("a_A %.2e from 1/rho_A (at most %.1e)", ea, TOL));
    check((eb < 0 ? -eb : eb) <= TOL, $sformatf("a_B %.2e from 1/rho_B (at most %.1e)", eb, TOL));
    check(n_upd_a == n_exp_a && n_upd_b == n_exp_b, "update totals differ from the book-keeping");

    // Hold again after convergence.
    for (int i = 0; i < 7; i++) one_cycle();
    hold = 1'b1;
    convert(64);
    ha = dut.u_correlate.a_a; hb = dut.u_correlate.a_b;
    hold = 1'b0;
    convert(64);
    check(dut.u_correlate.a_a != ha && dut.u_correlate.a_b != hb, "weights still after the second hold fell");
    done = 1'b1;
  end

endmodule
