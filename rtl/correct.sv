// lawfulresidue logic: backward correction and output code.
//
// During conversion n+1 the stored injections of conversion n run backwards, D(k) = inj(k) + a_X(k) D(k+1) from
// d12's estimate, one multiply a cycle with the learned weight of step k's pair. D1 gives the code, and each D(k)
// with its injection goes to the correlator. Schedule and formats: the logic notes, Correction.
module correct
  import lawfulresidue_pkg::*;
(
  input  logic                 dclk,
  input  logic                 reset,
  input  logic [3:0]           cyc_next,
  input  logic [2:0]           t,
  input  logic signed [2:0]    inj2,
  input  logic [WAF-1:0]       a_a,   // the weights' fraction: both lie below 1
  input  logic [WAF-1:0]       a_b,
  input  logic                 dk_en,
  output logic signed [DW-1:0] dk,
  output logic signed [2:0]    injk,
  output logic [9:0]           code
);

  logic signed [2:0]    inj_cur  [11];  // steps 11 .. 1 of the running conversion, index 0 newest
  logic signed [2:0]    inj_pass [11];  // steps 11 .. 1 of the conversion in the pass, index 0 next
  logic signed [DW-1:0] d;              // D(k), DFRAC fractional bits

  // D(k+1) times the weight of step k, floored to DFRAC fractional bits (below 2**-24 a step). The weights stay
  // within 1/4 .. 3/4 and |inj|, |D12| <= 1, so |D| < 4: d's top DW - DI bits copy its sign and a's integer bit
  // is 0, and the multiply takes DI x WAF bits with the same product.
  localparam int unsigned DI = DFRAC + 3;
  logic [WAF-1:0]            a;
  logic signed [DW+WAF+1:0]  prod;
  logic signed [DW-1:0]      d_scaled;
  logic signed [DW-1:0]      d_step;
  logic signed [DW-1:0]      d12;

  assign a        = cyc_next[0] ? a_a : a_b;
  assign prod     = (DW+WAF+2)'($signed(d[DI-1:0]) * $signed({1'b0, a}));
  assign d_scaled = DW'(prod >>> WAF);
  assign d_step   = (DW'(inj_pass[0]) <<< (DFRAC - 1)) + d_scaled;
  assign d12      = DW'($signed({1'b0, t}) - 4'sd2) <<< (DFRAC - 1);

  // code = floor(512.5 + 256 D1), clipped to 0..1023.
  logic signed [DW+9:0] code_fx;
  logic signed [DW+9:0] code_int;

  assign code_fx  = ((DW+10)'(d) <<< 8) + ((DW+10)'(1025) <<< (DFRAC - 1));
  assign code_int = code_fx >>> DFRAC;

  // The correlator's copies of D(k) and 2 inj(k), loaded only for a step that the next dclk may update (dk_en):
  // its adders stand still in the other cycles.
  logic clk_k;

  cgate u_cg_k (.clk(dclk), .rst(reset), .en(dk_en), .gclk(clk_k));

  always_ff @(posedge clk_k or posedge reset) begin
    if (reset) begin
      dk   <= '0;
      injk <= '0;
    end else begin
      dk   <= d_step;
      injk <= inj_pass[0];
    end
  end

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
      d    <= d_step;
      inj_cur[0] <= inj2;
      for (int i = 1; i < 11; i++) inj_cur[i] <= inj_cur[i-1];
      for (int i = 0; i < 10; i++) inj_pass[i] <= inj_pass[i+1];
      inj_pass[10] <= '0;
    end
  end

endmodule
