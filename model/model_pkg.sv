// lawfulresidue model: the stage's figures, read from a text file at run time, and the noise generator.
package model_pkg;

  // Residue lines, units of VREF (y = g x - h inj + c; step 1: y1 = s_a1 g_a x - h_a inj + c_a1).
  real g_a = 2.0, h_a = 1.0, c_a = 0.0;
  real g_b = 2.0, h_b = 1.0, c_b = 0.0;
  real s_a1 = 31.0 / 32.0, c_a1 = 0.0;

  // C1/C2 mismatch of both pairs: C1 = Cu (1 + m/2), C2 = Cu (1 - m/2).
  real m_c12 = 0.0;

  // Comparator offsets, VREF, order -3/8, -1/8, +1/8, +3/8.
  real th_off [4] = '{0.0, 0.0, 0.0, 0.0};

  // Opamp: closed-loop gain error eps = 1/(A beta) against output level y (VREF), and the output's limit.
  localparam int unsigned GMAX = 64;
  int unsigned gain_n = 0;
  real gain_y   [GMAX];
  real gain_eps [GMAX];
  real y_sat = 1.5;

  // Noise, rms in VREF: input sample once, each step's output sample; seed of the generator.
  real sigma_in = 0.0, sigma_step = 0.0;
  longint unsigned seed = 64'h2545_F491_4F6C_DD1D;

  function automatic void set_param(string name, real v);
    case (name)
      "g_a":        g_a = v;
      "h_a":        h_a = v;
      "c_a":        c_a = v;
      "g_b":        g_b = v;
      "h_b":        h_b = v;
      "c_b":        c_b = v;
      "s_a1":       s_a1 = v;
      "c_a1":       c_a1 = v;
      "m_c12":      m_c12 = v;
      "th_off_m3":  th_off[0] = v;
      "th_off_m1":  th_off[1] = v;
      "th_off_p1":  th_off[2] = v;
      "th_off_p3":  th_off[3] = v;
      "y_sat":      y_sat = v;
      "sigma_in":   sigma_in = v;
      "sigma_step": sigma_step = v;
      "seed":       seed = longint'(v);
      default: begin
        int k;
        if ($sscanf(name, "gain_y_%d", k) == 1 && k >= 0 && k < int'(GMAX)) begin
          gain_y[k] = v;
          if (k + 1 > int'(gain_n)) gain_n = k + 1;
        end else if ($sscanf(name, "gain_eps_%d", k) == 1 && k >= 0 && k < int'(GMAX)) begin
          gain_eps[k] = v;
        end else begin
          $fatal(1, "model: unknown parameter %s", name);
        end
      end
    endcase
  endfunction

  // Lines "name = value"; '#' starts a comment line.
  function automatic void load(string path);
    int fd, n;
    string line, name;
    real v;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "model: cannot open %s", path);
    while ($fgets(line, fd) > 0) begin
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
      n = $sscanf(line, "%s = %f", name, v);
      if (n != 2) $fatal(1, "model: unreadable line in %s: %s", path, line);
      set_param(name, v);
    end
    $fclose(fd);
  endfunction

  // Gain error at output y: linear between the table's points, its end values beyond.
  function automatic real eps_at(real y);
    if (gain_n == 0) return 0.0;
    if (y <= gain_y[0]) return gain_eps[0];
    for (int unsigned i = 1; i < gain_n; i++)
      if (y <= gain_y[i])
        return gain_eps[i-1] + (gain_eps[i] - gain_eps[i-1]) * (y - gain_y[i-1]) / (gain_y[i] - gain_y[i-1]);
    return gain_eps[gain_n-1];
  endfunction

  // xorshift64*: uniform in (0, 1), fixed seed.
  longint unsigned rng = 64'h0;
  function automatic real urand();
    if (rng == 64'h0) rng = (seed == 64'h0) ? 64'h1 : seed;
    rng = rng ^ (rng >> 12);
    rng = rng ^ (rng << 25);
    rng = rng ^ (rng >> 27);
    return (real'((rng * 64'h2545_F491_4F6C_DD1D) >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  // Box-Muller: one standard normal draw.
  function automatic real gauss();
    real u1, u2;
    u1 = urand();
    u2 = urand();
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

endpackage
