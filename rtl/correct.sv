// lawfulresidue logic: backward correction and output code.
//
// Stage: x(k+1) = g x(k) - h inj(k). With D(k) standing for (g/h) x(k), about 2 x(k):
//   D12  = xhat12, d12's estimate of 2 x12 = (t - 2)/2, that is -1, -1/2, 0, +1/2, +1 for t = 0..4
//   D(k) = inj(k) + a_X(k) D(k+1),  k = 11 .. 1,  X(k) = A for odd k, B for even k (ideal a = 1/2)
//   x1   = D1 / 2,  code = clip(round(512 + 512 x1), 0, 1023); pair A holds x1 = (31/32) x, so +-VREF lands
//   on 16..1008
//
// Schedule (one multiply a cycle): the injections inj(1..11) of conversion n are kept in inj_cur as they are
// taken (newest first) and copied to inj_pass at the dclk that starts cycle 0 of conversion n+1, where the
// comparators hold d12 of conversion n and D is loaded with xhat12. The dclks that start cycles j = 1..11 of
// conversion n+1 then compute D(12-j); step 12-j is odd exactly when j is odd. After cycle 11, D holds D1, and the
// dclk that starts cycle 0 of conversion n+2 registers the code (seq raises valid at the same edge).
//
// Fixed point: D is signed, DW bits with DFRAC fractional bits; the weights are unsigned with WFRAC fractional
// bits; the product is truncated (floor) to DFRAC fractional bits, an error below 2**-24 a step.
module correct
  import lawfulresidue_pkg::*;
#(
  parameter int unsigned A_PRESET = 32'd1 << (WFRAC - 1),   // a_A, WFRAC fractional bits (0.5 = 2**29)
  parameter int unsigned B_PRESET = 32'd1 << (WFRAC - 1)    // a_B
) (
  input  logic              dclk,
  input  logic              reset,
  input  logic [3:0]        cyc_next,   // the cycle that the coming dclk rise starts
  input  logic [2:0]        t,          // decision level held by the comparators at this dclk
  input  logic signed [2:0] inj2,       // 2 inj of the step taken at this dclk
  output logic [9:0]        code
);

  // |D| < 1/(1 - a) needs a < 1 to stay bounded; the integer bits of D cover a up to 0.99.
  if (64'(A_PRESET) * 100 >= (64'd99 << WFRAC) || 64'(B_PRESET) * 100 >= (64'd99 << WFRAC)) begin : gen_weight_check
    $error("correct: A_PRESET and B_PRESET must be below 0.99 (2**30 = 1.0)");
  end

  logic signed [2:0]    inj_cur  [11];  // inj2 of steps 11 .. 1 of the conversion now running (index 0 newest)
  logic signed [2:0]    inj_pass [11];  // inj2 of steps 11 .. 1 of the conversion whose pass runs now
  logic signed [DW-1:0] d;              // D(k), DFRAC fractional bits

  // D(k+1) times the weight of step k, back to DFRAC fractional bits.
  logic [31:0]             a;
  logic signed [DW+32:0]   prod;
  logic signed [DW-1:0]    d_scaled;
  logic signed [DW-1:0]    d_step;
  logic signed [DW-1:0]    d12;

  assign a        = cyc_next[0] ? A_PRESET : B_PRESET;
  assign prod     = d * $signed({1'b0, a});
  assign d_scaled = DW'(prod >>> WFRAC);
  assign d_step   = (DW'(inj_pass[0]) <<< (DFRAC - 1)) + d_scaled;
  assign d12      = DW'($signed({1'b0, t}) - 4'sd2) <<< (DFRAC - 1);

  // code = floor(512 + 256 D1 + 1/2), clipped to 0..1023.
  logic signed [DW+9:0] code_fx;    // 512.5 + 256 D, DFRAC fractional bits
  logic signed [DW+9:0] code_int;

  assign code_fx  = ((DW+10)'(d) <<< 8) + ((DW+10)'(1025) <<< (DFRAC - 1));
  assign code_int = code_fx >>> DFRAC;

  always_ff @(posedge dclk or posedge reset) begin
    if (reset) begin
      d    <= '0;
      code <= '0;
      for (int i = 0; i < 11; i++) begin
        inj_cur[i]  <= '0;
        inj_pass[i] <= '0;
      end
    end else if (cyc_next == 4'd0) begin
      if (code_int < 0)          code <= 10'd0;
      else if (code_int > 1023)  code <= 10'd1023;
      else                       code <= code_int[9:0];
      d <= d12;
      for (int i = 0; i < 11; i++) inj_pass[i] <= inj_cur[i];
    end else begin
      d <= d_step;
      inj_cur[0] <= inj2;
      for (int i = 1; i < 11; i++) inj_cur[i] <= inj_cur[i-1];
      for (int i = 0; i < 10; i++) inj_pass[i] <= inj_pass[i+1];
      inj_pass[10] <= '0;
    end
  end

endmodule
