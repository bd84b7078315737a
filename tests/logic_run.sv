// lawfulresidue logic: one run of the command bench against a behavioural stage (see logic_tb for the summary).
//
// The logic runs against a behavioural stage with gains GA, GB and injection gains HA, HB: pair A samples
// x1 = (31/32) vin in cycle 0 (0 when zero is high), the pair named by pair_b amplifies x(k+1) = g x(k) - h inj(k) with inj read from
// that pair's DAC bits, and four comparators at -3/8, -1/8, +1/8, +3/8 latch at each clk rise, 6 ns before the
// dclk rise. The logic is built with the weights that reconstruct this stage exactly (see the presets below).
// The run keeps its own reference of the sequence, of the dither encoder (its own LFSR x^31 + x^28 + 1 from the
// same seed, its own C1/C2 toggle) and of the backward recursion (in real arithmetic), and checks at every dclk:
//   - pair_b = 1 in even cycles, 0 in odd cycles; in_sample = 1 in cycle 0 only; bzero = 1 in cycle 11 only;
//   - the DAC bits of the amplifying pair against the dither table (t and PN; the spare step 12 injects 0
//     undithered, no PN drawn, the C1/C2 toggle unchanged), the other pair's bits unchanged,
//     never both bits of one capacitor, and that every (t, PN) entry and both capacitors of a half injection occur;
//   - valid exactly at cycle 0 of conversion n+2 for each conversion n that ran after a conversion that ran (start
//     high at both cycle 0s): none for the first conversion after reset or after start rises;
//   - each valid code against the reference recursion over the same decisions and injections (equal, or one off
//     where the exact value lies within 1e-4 of a rounding step);
//   - each valid code of a conversion decided wholly by the stage against clip(round(512 + 512 s x1)) within 1 LSB,
//     s = GA/(2 HA) the code scale (1 for the ideal stage);
//   - the spare step's output (pair B holds zero from cycle 11 when bzero is high, or the residue it sampled) is 0
//     in every conversion but the first after reset;
//   - zero takes test_en at the dclk that starts cycle 0 and holds it, tdo = tframe = 0, and the reset levels.
// Input: a ramp of 401 levels from -1 to +1, then a start-low gap, test mode, a reset in mid-conversion and an
// open-loop sweep of all 16 comparator patterns (bubbles included).
`timescale 1ns / 1ps

module logic_run
  import lawfulresidue_pkg::*;
#(
  parameter string NAME = "ideal",
  parameter real   GA = 2.0,   // stage gain of pair A
  parameter real   GB = 2.0,   // stage gain of pair B
  parameter real   HA = 1.0,   // injection gain of pair A
  parameter real   HB = 1.0    // injection gain of pair B
);
  // Exact reconstruction: with D(k) = (g/h) x(k) of the pair of step k, D(k) = inj(k) + a D(k+1) needs
  // a = h(k+1) / (h(k) g(k+1)): a_A (odd k, A amplifies step k) = HB / (HA GB), a_B = HA / (HB GA).
  localparam real         RA = HB / (HA * GB);
  localparam real         RB = HA / (HB * GA);
  localparam int unsigned A_PRESET = int'(RA * 1073741824.0);
  localparam int unsigned B_PRESET = int'(RB * 1073741824.0);
  localparam real         WA = A_PRESET / 1073741824.0;   // the weights as the logic holds them
  localparam real         WB = B_PRESET / 1073741824.0;
  localparam real         SCALE = GA / (2.0 * HA);        // code scale: D1 / 2 = SCALE x1
  localparam real         X1_SCALE = 31.0 / 32.0;         // pair A samples on 31/32 of its capacitance

  localparam realtime T    = 166.667ns;   // clk period, 6 MHz
  localparam realtime HALF = T / 2;
  localparam int      NMAX = 4096;        // conversions the bench can book-keep
  localparam int      NRAMP = 401;

  logic       dclk = 1'b0, reset = 1'b0, start = 1'b0, test_en = 1'b0, hold = 1'b1;
  logic [3:0] cmp = 4'b0000;
  logic       pair_b, in_sample, zero, bzero, valid, tdo, tframe;
  logic [3:0] dacA, dacB;
  logic [9:0] code;

  lawfulresidue_logic #(.A_PRESET(A_PRESET), .B_PRESET(B_PRESET)) dut (
    .dclk, .reset, .start, .test_en, .hold, .cmp, .pair_b, .in_sample, .zero, .bzero, .dacA, .dacB, .code, .valid,
    .tdo, .tframe
  );

  int failures = 0;
  int cases    = 0;
  bit done     = 1'b0;

  function automatic void check(bit ok, string what);
    cases++;
    if (!ok) begin
      failures++;
      $display("FAIL %s run at %0t ps: %s", NAME, $time, what);
    end
  endfunction

  // ---------------------------------------------------------------- reference state
  int          cnt;               // index of the last dclk since reset (-1: none yet)
  int          cbase;             // conversion index offset of the current reset epoch
  logic [30:0] rl;                // reference LFSR
  bit          rhalf_c2;          // reference C1/C2 toggle
  bit          rzero;             // reference zero: test_en loaded at the dclk that starts cycle 0
  bit          rskip;             // reference: step 1 of this conversion injects 0 undithered (test mode)
  int          skips;             // test conversions whose step 1 was skipped
  bit          ran[NMAX];         // conversion ran (start high at its cycle 0)
  bit          open_seen[NMAX];   // some decision of the conversion came from the open-loop driver
  real         sampled[NMAX];     // x1 that pair A sampled
  int          inj_ref[NMAX][12]; // 2 inj of steps 1..11 of each conversion (reference encoder)
  int          t12_ref[NMAX];     // t of d12 of each conversion
  int          hit[5][2];         // (t, PN bit) occurrences
  int          half_c1, half_c2;  // half injections on C1, on C2
  int          code_checks;
  int          firsts;            // first conversions after reset or start rise, checked for no valid
  real         worst_err;

  // ---------------------------------------------------------------- stage model
  real x;                         // the residue the stage holds
  real xb;                        // what pair B sampled in cycle 11 (0 with bzero high)
  real y_sp;                      // the spare step's output (cycle 0, pair B)
  int  spare_checks;
  real vin;                       // the input level for the next sample
  bit  closed_loop = 1'b1;
  logic [3:0] cmp_open = 4'b0000; // comparator pattern in open loop

  function automatic real dac_inj(logic [3:0] d);
    real d1, d2;
    d1 = d[0] ? 1.0 : (d[1] ? -1.0 : 0.0);
    d2 = d[2] ? 1.0 : (d[3] ? -1.0 : 0.0);
    return (d1 + d2) / 2.0;
  endfunction

  function automatic logic [3:0] comparators(real v);
    return {v > 0.375, v > 0.125, v > -0.125, v > -0.375};
  endfunction

  function automatic int conv_abs();
    return cbase + cnt / int'(NCYC);
  endfunction

  // At each clk rise the comparators latch on what the stage produced in the cycle now ending.
  // Pair B samples A's output in odd cycles; only cycle 11's sample reaches the spare step.
  task automatic latch();
    if (in_sample) begin
      y_sp = GB * xb - HB * dac_inj(dacB);
      x    = zero ? 0.0 : X1_SCALE * vin;
      if (cnt >= int'(NCYC)) begin   // the first conversion after reset amplifies what pair B held through reset
        spare_checks++;
        check(y_sp == 0.0, $sformatf("conversion %0d: the spare step's output is %f (pair B held %f, dacB %4b)",
                                     cnt / int'(NCYC), y_sp, xb, dacB));
      end
    end
    else if (pair_b) x = GB * x - HB * dac_inj(dacB);
    else             x = GA * x - HA * dac_inj(dacA);
    if (x > 1.5)  x = 1.5;         // an opamp saturates; only reached while the logic is held in reset
    if (x < -1.5) x = -1.5;
    if (!in_sample && !pair_b) xb = bzero ? 0.0 : x;
    if (cnt >= 0) begin
      if (in_sample) sampled[conv_abs()] = x;
      if (!closed_loop) open_seen[conv_abs()] = 1'b1;
    end
    cmp = closed_loop ? comparators(x) : cmp_open;
  endtask

  // ---------------------------------------------------------------- expected values
  function automatic int clip_code(real c);
    if (c < 0.0)    return 0;
    if (c > 1023.0) return 1023;
    return int'(c);
  endfunction

  function automatic int ideal_code(real x1);
    return clip_code($floor(512.0 + 512.0 * SCALE * x1 + 0.5));
  endfunction

  // Reference backward recursion of conversion c: returns 512.5 + 256 D1.
  function automatic real ref_code_value(int c);
    real d;
    d = (t12_ref[c] - 2) / 2.0;
    for (int k = 11; k >= 1; k--) d = inj_ref[c][k] / 2.0 + ((k % 2 == 1) ? WA : WB) * d;
    return 512.5 + 256.0 * d;
  endfunction

  function automatic logic [3:0] table_dac(int inj2, bit c2);
    case (inj2)
      2:       return 4'b0101;
      -2:      return 4'b1010;
      1:       return c2 ? 4'b0100 : 4'b0001;
      -1:      return c2 ? 4'b1000 : 4'b0010;
      default: return 4'b0000;
    endcase
  endfunction

  function automatic bit cap_ok(logic [3:0] d);
    return !(d[0] && d[1]) && !(d[2] && d[3]);
  endfunction

  task automatic reference_reset();
    cnt      = -1;
    rl       = LFSR_SEED;
    rhalf_c2 = 1'b0;
    rzero    = 1'b0;
    rskip    = 1'b0;
  endtask

  // Checks after the dclk rise; cmp_e, start_e, test_e: inputs at the edge, pa, pb: DAC bits before it.
  task automatic after_dclk(logic [3:0] cmp_e, bit start_e, bit test_e, logic [3:0] pa, logic [3:0] pb);
    int  cyc, conv, tt, inj2, c, e, lo, hi;
    real v;
    bit  pnb;
    logic [3:0] want;
    cnt++;
    cyc  = cnt % int'(NCYC);
    conv = cnt / int'(NCYC);

    check(pair_b == (cyc % 2 == 0), $sformatf("cycle %0d: pair_b is %0b", cyc, pair_b));
    check(in_sample == (cyc == 0), $sformatf("cycle %0d: in_sample is %0b", cyc, in_sample));
    check(bzero == (cyc == int'(NCYC) - 1), $sformatf("cycle %0d: bzero is %0b", cyc, bzero));
    if (cyc == 0) begin
      rskip = test_e && rzero && !rskip;
      rzero = test_e;
    end
    check(zero == rzero, $sformatf("cycle %0d: zero is %0b, expected %0b (test_en %0b)", cyc, zero, rzero, test_e));
    check(tdo == 1'b0 && tframe == 1'b0, "tdo or tframe is not 0");

    // Dither encoder against the table.
    tt  = $countones(cmp_e);
    pnb = rl[30];
    if (cyc == 1 && rskip) begin
      inj2 = 0;    // test mode, every other conversion: step 1 injects 0 undithered, no PN drawn
      skips++;
    end else if (cyc == 0) begin
      inj2 = 0;    // the spare step 12 amplifies zero: injects 0 undithered, no PN drawn
    end else begin
      hit[tt][pnb]++;
      case (tt)
        0:       inj2 = -2;
        1:       inj2 = pnb ? 0 : -2;
        2:       inj2 = pnb ? 1 : -1;
        3:       inj2 = pnb ? 2 : 0;
        default: inj2 = 2;
      endcase
      if (tt >= 1 && tt <= 3) rl = {rl[29:0], rl[30] ^ rl[27]};
    end
    want = table_dac(inj2, rhalf_c2);
    if (inj2 == 1 || inj2 == -1) begin
      if (rhalf_c2) half_c2++; else half_c1++;
      rhalf_c2 = !rhalf_c2;
    end
    if (cyc % 2 == 0) begin
      check(dacB == want, $sformatf("cycle %0d, cmp %4b (t %0d), PN bit %0b: dacB is %4b, expected %4b",
                                    cyc, cmp_e, tt, pnb, dacB, want));
      check(dacA == pa, $sformatf("cycle %0d: dacA changed from %4b to %4b while B takes the step", cyc, pa, dacA));
    end else begin
      check(dacA == want, $sformatf("cycle %0d, cmp %4b (t %0d), PN bit %0b: dacA is %4b, expected %4b",
                                    cyc, cmp_e, tt, pnb, dacA, want));
      check(dacB == pb, $sformatf("cycle %0d: dacB changed from %4b to %4b while A takes the step", cyc, pb, dacB));
    end
    check(cap_ok(dacA) && cap_ok(dacB), $sformatf("both bits of one capacitor set: dacA %4b, dacB %4b", dacA, dacB));

    // Conversion book-keeping, valid and code.
    if (cyc == 0) ran[cbase + conv] = start_e;
    if (cyc != 0) inj_ref[cbase + conv][cyc] = inj2;
    else if (conv >= 1) t12_ref[cbase + conv - 1] = tt;
    if (cyc == 0 && conv >= 3 && ran[cbase + conv - 2] && ran[cbase + conv - 3]) begin
      check(valid == 1'b1, $sformatf("conversion %0d of this reset: no valid", conv - 2));
      if (valid) begin
        v  = ref_code_value(cbase + conv - 2);
        lo = clip_code($floor(v - 1e-4));
        hi = clip_code($floor(v + 1e-4));
        check(int'(code) == lo || int'(code) == hi,
              $sformatf("conversion %0d: code is %0d, the reference recursion gives %0d", conv - 2, code, hi));
      end
      if (valid && !open_seen[cbase + conv - 2]) begin
        c = ideal_code(sampled[cbase + conv - 2]);
        e = int'(code) - c;
        code_checks++;
        if ($itor(e < 0 ? -e : e) > worst_err) worst_err = $itor(e < 0 ? -e : e);
        check(e >= -1 && e <= 1, $sformatf("x1 %f: code is %0d, expected %0d", sampled[cbase + conv - 2], code, c));
      end
    end else begin
      check(valid == 1'b0, $sformatf("conversion %0d, cycle %0d: valid out of turn", conv, cyc));
      if (cyc == 0 && conv >= 2 && ran[cbase + conv - 2]) firsts++;   // a first conversion that ran, withheld
    end
  endtask

  // ---------------------------------------------------------------- one clk period
  // mid: 0 nothing, 1 raise reset, 2 release reset (40 ns after the dclk rise).
  task automatic one_cycle(int mid = 0);
    logic [3:0] cmp_e, pa, pb;
    bit start_e, test_e;
    latch();                                   // clk rise
    #6ns;
    cmp_e = cmp; start_e = start; test_e = test_en; pa = dacA; pb = dacB;
    dclk = 1'b1;
    #1ns;
    if (reset) begin
      check(pair_b == 0 && in_sample == 0 && valid == 0 && dacA == 0 && dacB == 0 && zero == 0 && bzero == 0 &&
            code == 0, "outputs leave their reset levels while reset is high");
    end else begin
      after_dclk(cmp_e, start_e, test_e, pa, pb);
    end
    #39ns;
    if (mid == 1) begin
      reset = 1'b1;
      #1ns;
      check(pair_b == 0 && in_sample == 0 && valid == 0 && dacA == 0 && dacB == 0 && zero == 0 && bzero == 0 &&
            code == 0, "asynchronous reset does not reach the reset levels");
      cbase = cbase + (cnt < 0 ? 0 : cnt / int'(NCYC)) + 2;
      reference_reset();
      #(HALF - 47ns);
    end else if (mid == 2) begin
      reset = 1'b0;
      #(HALF - 46ns);
    end else begin
      #(HALF - 46ns);
    end
    dclk = 1'b0;
    #(HALF - 6ns);
  endtask

  task automatic run_conversions(int n);
    for (int i = 0; i < n * int'(NCYC); i++) one_cycle();
  endtask

  // Runs conversions with the input stepping through levels, one new level a conversion (set before its cycle 0).
  task automatic ramp(int n, real from, real to);
    for (int i = 0; i < n; i++) begin
      vin = from + (to - from) * i / (n - 1);
      // the clk rise of the next cycle-0 latch sees the new level; cycle 0 starts at the dclk after cnt % 12 = 11
      do one_cycle(); while (cnt % int'(NCYC) != int'(NCYC) - 1);
    end
  endtask

  initial begin
    x = 0.0; xb = 0.5; vin = 0.0; cbase = 0; code_checks = 0; firsts = 0; worst_err = 0.0; spare_checks = 0;
    half_c1 = 0; half_c2 = 0; skips = 0;
    for (int i = 0; i < 5; i++) begin hit[i][0] = 0; hit[i][1] = 0; end
    for (int i = 0; i < NMAX; i++) begin ran[i] = 0; open_seen[i] = 0; sampled[i] = 0.0; end
    reference_reset();

    // Reset for three cycles, start high, release 40 ns after a dclk rise.
    start = 1'b1;
    #5ns;
    reset = 1'b1;
    #5ns;
    one_cycle();
    one_cycle();
    one_cycle(2);

    // Ramp of 401 levels from -1 to +1 (and two more conversions so the last codes come out).
    ramp(NRAMP, -1.0, 1.0);
    vin = 0.3;
    run_conversions(3);

    // start low for two and a half conversions: the sequencer runs, valid stops, and the first conversion after
    // start rises gives no valid.
    run_conversions(1);
    for (int i = 0; i < 5; i++) one_cycle();
    start = 1'b0;
    for (int i = 0; i < 30; i++) one_cycle();
    start = 1'b1;
    ramp(6, -0.7, 0.9);
    run_conversions(2);

    // Test mode: pair A samples vcm, x1 = 0.
    vin = 0.6;
    test_en = 1'b1;
    run_conversions(4);
    test_en = 1'b0;
    run_conversions(3);

    // test_en edges in mid-conversion (cycle 5): zero must move only at the start of a cycle 0.
    for (int i = 0; i < 5; i++) one_cycle();
    test_en = 1'b1;
    for (int i = 0; i < 12; i++) one_cycle();
    test_en = 1'b0;
    run_conversions(3);

    // Reset in mid-conversion (cycle 5), held for two cycles.
    for (int i = 0; i < 5; i++) one_cycle();
    one_cycle(1);
    one_cycle();
    one_cycle(2);
    ramp(8, 0.95, -0.95);
    run_conversions(2);

    // Open loop: every comparator pattern, bubbles included, eight times over.
    closed_loop = 1'b0;
    for (int r = 0; r < 8; r++)
      for (int p = 0; p < 16; p++) begin
        cmp_open = 4'(p);
        one_cycle();
      end
    closed_loop = 1'b1;
    run_conversions(3);

    // Coverage of the dither table.
    for (int t = 0; t < 5; t++)
      for (int b = 0; b < 2; b++)
        check(hit[t][b] > 0, $sformatf("dither table entry t %0d, PN bit %0d never exercised", t, b));
    check(half_c1 > 0 && half_c2 > 0, $sformatf("half injections: %0d on C1, %0d on C2", half_c1, half_c2));
    check(skips >= 2, $sformatf("only %0d test conversions with step 1 skipped", skips));
    check(code_checks >= 200, $sformatf("only %0d codes checked against the ideal stage", code_checks));
    check(spare_checks >= 400, $sformatf("only %0d spare steps checked", spare_checks));
    check(firsts == 3, $sformatf("%0d first conversions checked for no valid, 3 expected (two resets, one start rise)",
                                 firsts));

    $display("%s run: %0d codes checked against the stage, worst code error %0.0f LSB, %0d spare outputs checked %s",
             NAME, code_checks, worst_err, spare_checks, $sformatf("(a_A %0d, a_B %0d)", A_PRESET, B_PRESET));
    done = 1'b1;
  end

endmodule
