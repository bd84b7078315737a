// lawfulresidue model: the logic (rtl/) against the real-number stage, one run a call (doc/model.md, Command lines).
`timescale 1ns / 1ps

// a testbench: blocking stimulus in clocked processes, unread test-port outputs
/* verilator lint_off BLKSEQ */
/* verilator lint_off PROCASSINIT */
/* verilator lint_off UNUSEDSIGNAL */
/* verilator lint_off SYNCASYNCNET */

module model_tb
  import lawfulresidue_pkg::*;
#(
  parameter int unsigned A_PRESET = 32'd1 << (WFRAC - 1),
  parameter int unsigned B_PRESET = 32'd1 << (WFRAC - 1)
);
  localparam real PI = 3.141592653589793;
  localparam int  WSTEP = 1024;       // the weights' trajectory: one line a WSTEP conversions

  logic       clk = 1'b0, dclk = 1'b0;
  logic       reset = 1'b1, start = 1'b0, test_en = 1'b0, hold = 1'b0;
  logic [3:0] cmp;
  logic       pair_b, in_sample, zero, bzero, valid, tdo, tframe;
  logic [3:0] dacA, dacB;
  logic [9:0] code;
  real        x = 0.0;

  lawfulresidue_logic #(.A_PRESET(A_PRESET), .B_PRESET(B_PRESET)) dut (
    .dclk, .reset, .start, .test_en, .hold, .cmp, .pair_b, .in_sample, .zero, .bzero, .dacA, .dacB, .code, .valid,
    .tdo, .tframe
  );

  stage u_stage (.clk, .pair_b, .in_sample, .zero, .bzero, .dacA, .dacB, .x, .cmp);

  // ---------------------------------------------------------------- run settings
  string params_path, out, mode, levels_path;
  int    ncal = 0, ncap = 8192, nramp = 0, ntest = 0, bin = 3277;
  real   amp = 1.0;
  real   lev [$];
  int    nconv_total;

  // ---------------------------------------------------------------- results
  int    sine_codes [$];
  int    hist [1024];
  int    level_codes [$];
  int    nc = 0;            // conversions whose cycle 0 has begun
  int    fd;
  int    fdw = 0;           // PREFIX.weights (sine)
  int    fdt = 0;           // PREFIX.trace (levels)

  // ---------------------------------------------------------------- test frame (testmode)
  // tdo and tframe change just after a dclk rise; sampled as a tester does, at the next clk rise.
  localparam int FRAME_CONV = (FRAME_BITS + 1 + NCYC - 1) / NCYC;   // the frame and tframe's fall, in conversions
  bit              frame_q [$];     // tdo at each clk rise with tframe high, first bit out first
  bit              frame_end = 1'b0;
  int              ndclk = -1;      // dclk rises since reset's release, the first 0 (as the command bench counts)
  int              frame_dclk = -1; // the dclk rise that raised tframe
  // the logic's registers before the dclk rise that starts the frame (frame sources)
  longint unsigned held_a_a = 0, held_a_b = 0;
  int              held_upd_a = 0, held_upd_b = 0;
  int              held_hit [4];

  // the learned weights (unsigned, WAF fractional bits)
  function automatic real weight_a();
    return real'(dut.u_correlate.a_a) / (2.0 ** WAF);
  endfunction

  function automatic real weight_b();
    return real'(dut.u_correlate.a_b) / (2.0 ** WAF);
  endfunction

  function automatic real stimulus(int c);
    case (mode)
      "sine":
        if (c < ncal + ncap + 4) return amp * $sin(2.0 * PI * real'(bin) * real'(c) / 8192.0 + 0.3);
        else return -amp + 2.0 * amp * (real'(c - (ncal + ncap + 4)) + 0.5) / real'(nramp);
      "levels":
        return (c < lev.size()) ? lev[c] : lev[lev.size() - 1];
      default:
        return 0.0;
    endcase
  endfunction

  // ---------------------------------------------------------------- clocks: clk rise, dclk 1 ns later
  always begin
    clk = 1'b1;
    #1 dclk = 1'b1;
    #5 clk = 1'b0;
    #1 dclk = 1'b0;
    #5;
  end

  // the input of conversion nc, set in the middle of its cycle 0 (the clk rise that ends cycle 0 samples it)
  always @(negedge clk) begin
    if (!reset && in_sample) begin
      if (fdw != 0 && nc <= ncal && nc % WSTEP == 0)
        $fwrite(fdw, "%0d %.9f %.9f\n", nc, weight_a(), weight_b());
      x  = stimulus(nc);
      nc = nc + 1;
      if (mode == "sine" && nc == ncal + ncap + 4) hold = 1'b1;   // weights held for the ramp
    end
  end

  always @(posedge clk)
    if (fdt != 0 && !reset)
      $fwrite(fdt, "%0d %0d %h %h %.6f %h\n", pair_b, in_sample, dacA, dacB, u_stage.y, u_stage.cmp_out);

  always @(posedge dclk) if (!reset) ndclk = ndclk + 1;

  // Registers move only at dclk rises: those read at a clk rise are the ones the next dclk rise starts from.
  always @(posedge clk) begin
    if (mode == "testmode" && !reset && !frame_end) begin
      if (tframe) begin
        if (frame_q.size() == 0) frame_dclk = ndclk;
        frame_q.push_back(tdo);
      end else if (frame_q.size() > 0) begin
        frame_end = 1'b1;
      end else begin
        held_a_a   = longint'(dut.u_correlate.a_a);
        held_a_b   = longint'(dut.u_correlate.a_b);
        held_upd_a = int'(dut.u_test_port.n_upd_a);
        held_upd_b = int'(dut.u_test_port.n_upd_b);
        for (int i = 0; i < 4; i++) held_hit[i] = int'(dut.u_test_port.n_hit[i]);
      end
    end
  end

  // codes: valid during cycle 0 of conversion n + 2 carries conversion n's
  always @(posedge clk) begin
    if (!reset && in_sample && valid) begin
      int n;
      n = nc - 1 - 2;
      if (mode == "levels") level_codes.push_back(int'(code));
      else if (mode == "sine") begin
        if (n >= ncal && n < ncal + ncap) sine_codes.push_back(int'(code));
        else if (n >= ncal + ncap + 4) hist[code]++;
      end
    end
  end

  initial begin
    if (!$value$plusargs("params=%s", params_path)) $fatal(1, "model_tb: no +params=FILE");
    if (!$value$plusargs("out=%s", out)) $fatal(1, "model_tb: no +out=PREFIX");
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "model_tb: no +mode=");
    void'($value$plusargs("ncal=%d", ncal));
    void'($value$plusargs("ncap=%d", ncap));
    void'($value$plusargs("nramp=%d", nramp));
    void'($value$plusargs("ntest=%d", ntest));
    void'($value$plusargs("bin=%d", bin));
    void'($value$plusargs("amp=%f", amp));
    model_pkg::load(params_path);
    case (mode)
      "sine": begin
        nconv_total = ncal + ncap + 4 + nramp + 3;
        fdw = $fopen({out, ".weights"}, "w");
        if (fdw == 0) $fatal(1, "model_tb: cannot open %s.weights", out);
      end
      "levels": begin
        string line;
        real v;
        if (!$value$plusargs("levels=%s", levels_path)) $fatal(1, "model_tb: levels mode needs +levels=FILE");
        fd = $fopen(levels_path, "r");
        if (fd == 0) $fatal(1, "model_tb: cannot open %s", levels_path);
        while ($fgets(line, fd) > 0) if ($sscanf(line, "%f", v) == 1) lev.push_back(v);
        $fclose(fd);
        if (lev.size() == 0) $fatal(1, "model_tb: no levels in %s", levels_path);
        nconv_total = lev.size() + 2;
        hold = 1'b1;                          // calibration held at the presets, as in the transistor runs
        fdt = $fopen({out, ".trace"}, "w");
        if (fdt == 0) $fatal(1, "model_tb: cannot open %s.trace", out);
      end
      "testmode": begin
        // +ntest: conversions at most; by default the window (m = 1), its last pass, the frame and its end
        test_en = 1'b1;
        nconv_total = (ntest > 0) ? ntest : int'(N_TEST) + 2 + FRAME_CONV + 2;
        foreach (held_hit[i]) held_hit[i] = 0;
      end
      default: $fatal(1, "model_tb: unknown mode %s", mode);
    endcase
    foreach (hist[i]) hist[i] = 0;
    // reset through several cycles (the stage runs), released 3 ns after a dclk rise, start high
    repeat (8) @(posedge dclk);
    #3 reset = 1'b0;
    start = 1'b1;
    wait (nc == nconv_total || frame_end);
    @(posedge clk);
    #2;
    fd = $fopen({out, ".txt"}, "w");
    $fwrite(fd, "a_a = %.9f\na_b = %.9f\nconversions = %0d\n", weight_a(), weight_b(), nc);
    if (mode == "testmode") begin   // held_a_a, held_a_b: the registers, WAF fractional bits
      $fwrite(fd, "frame_bits = %0d\nframe_end = %0d\nframe_dclk = %0d\n", frame_q.size(), frame_end, frame_dclk);
      $fwrite(fd, "held_a_a = %0d\nheld_a_b = %0d\nheld_upd_a = %0d\nheld_upd_b = %0d\n",
              held_a_a, held_a_b, held_upd_a, held_upd_b);
      foreach (held_hit[i]) $fwrite(fd, "held_hit_%0d = %0d\n", i, held_hit[i]);
    end
    $fclose(fd);
    if (mode == "testmode") begin
      // PREFIX.frame: one line of 0 and 1, first bit out (the sync word's MSB) first
      fd = $fopen({out, ".frame"}, "w");
      foreach (frame_q[i]) $fwrite(fd, "%0d", frame_q[i]);
      $fwrite(fd, "\n");
      $fclose(fd);
    end
    if (mode == "sine") begin
      $fclose(fdw);
      fd = $fopen({out, ".sine"}, "w");
      foreach (sine_codes[i]) $fwrite(fd, "%0d\n", sine_codes[i]);
      $fclose(fd);
      fd = $fopen({out, ".hist"}, "w");
      foreach (hist[i]) $fwrite(fd, "%0d\n", hist[i]);
      $fclose(fd);
    end
    if (mode == "levels") begin
      $fclose(fdt);
      fd = $fopen({out, ".codes"}, "w");
      foreach (level_codes[i]) $fwrite(fd, "%0d\n", level_codes[i]);
      $fclose(fd);
    end
    $finish(0);
  end

endmodule
