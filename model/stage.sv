// lawfulresidue model: the analog stage (one opamp, pairs A and B, the comparators) at each clk rise.
//
// Cycle 0 (in_sample): pair A samples the input x (vcm when zero), the comparators decide on x; pair B amplifies
// the spare step, which nobody samples. Other cycles: the pair named by pair_b amplifies what it holds with its
// own line (pair A's first step after it sampled the input: step 1's line), the other pair samples the output,
// the comparators decide on it; in cycle 11 (bzero) pair B samples zero, so the spare step amplifies zero.
// Noise: the input sample once, each sample of the output or of zero.
module stage
  import model_pkg::*;
(
  input  logic       clk,
  input  logic       pair_b,
  input  logic       in_sample,
  input  logic       zero,
  input  logic       bzero,
  input  logic [3:0] dacA,
  input  logic [3:0] dacB,
  input  real        x,          // input, VREF
  output logic [3:0] cmp
);
  real xa, xb;         // what each pair holds (the voltage it sampled, VREF)
  logic a_in;          // pair A holds the input: its next step is step 1
  real inj_a, inj_b;
  real y_a1, y_a, y_b, y_lin, y;
  real n_in, n_step;
  real x_in;
  logic [3:0] cmp_out, cmp_in;

  injection u_inj_a (.dac(dacA), .inj(inj_a));
  injection u_inj_b (.dac(dacB), .inj(inj_b));

  residue u_step1 (.g(s_a1 * g_a), .h(h_a), .c(c_a1), .x(xa), .inj(inj_a), .y(y_a1));
  residue u_pair_a (.g(g_a), .h(h_a), .c(c_a), .x(xa), .inj(inj_a), .y(y_a));
  residue u_pair_b (.g(g_b), .h(h_b), .c(c_b), .x(xb), .inj(inj_b), .y(y_b));

  assign y_lin = pair_b ? y_b : (a_in ? y_a1 : y_a);
  opamp_gain u_opamp (.y_lin, .y);

  noise u_noise_in (.clk, .sigma(sigma_in), .n(n_in));
  noise u_noise_step (.clk, .sigma(sigma_step), .n(n_step));

  assign x_in = zero ? 0.0 : x;
  thresholds u_cmp_out (.v(y + n_step), .cmp(cmp_out));
  thresholds u_cmp_in (.v(x_in), .cmp(cmp_in));

  initial begin
    xa = 0.0;
    xb = 0.0;
    a_in = 1'b0;
    cmp = 4'b0000;
  end

  always @(posedge clk) begin
    if (in_sample) begin
      xa   <= x_in + n_in;
      a_in <= 1'b1;
      cmp  <= cmp_in;
    end else begin
      if (pair_b) xa <= y + n_step;
      else begin
        xb   <= (bzero ? 0.0 : y) + n_step;
        a_in <= 1'b0;
      end
      cmp <= cmp_out;
    end
  end
endmodule
