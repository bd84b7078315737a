// lawfulresidue logic: weight correlator.
//
// On each dithered step k <= 7 of the conversion whose backward pass runs, step k's pair moves its weight by
// mu d(k) (D(k) - b(k)), b(k) the step's base injection (uncorrelated with d(k), so it only adds variance): a
// shift and a rounded add. d(1..7) of each conversion wait in a pipeline beside the stored injections, since
// the encoder's present PN belongs to the next conversion; mu falls by gears with the passes counted.
module correlate
  import lawfulresidue_pkg::*;
#(
  parameter int unsigned A_PRESET = 32'd1 << (WFRAC - 1),
  parameter int unsigned B_PRESET = 32'd1 << (WFRAC - 1)
) (
  input  logic                 dclk,
  input  logic                 reset,
  input  logic                 restart,
  input  logic                 hold,
  input  logic                 pass_en,
  input  logic [3:0]           cyc_next,
  input  logic                 dithers,
  input  logic                 pn,
  input  logic signed [DW-1:0] dk,
  input  logic signed [2:0]    injk,
  output logic [WAF:0]         a_a,
  output logic [WAF:0]         a_b,
  output logic                 upd_a,
  output logic                 upd_b,
  output logic                 dk_en
);

  localparam logic [WAF:0] A_RESET = (WAF + 1)'(A_PRESET) << (WAF - WFRAC);
  localparam logic [WAF:0] B_RESET = (WAF + 1)'(B_PRESET) << (WAF - WFRAC);

  if (WAF < DFRAC + MU_FAST) begin : gen_format_check
    $error("correlate: the fast gear needs WAF >= DFRAC + MU_FAST");
  end
  if (A_RESET < WMIN || A_RESET > WMAX || B_RESET < WMIN || B_RESET > WMAX) begin : gen_preset_check
    $error("correlate: A_PRESET and B_PRESET must lie within 1/4 .. 3/4 (2**28 .. 3 * 2**28)");
  end

  // d of steps 1..7: {dithered, PN bit}; cur fills during a conversion, pass is its copy during the next.
  logic [1:0] d_cur  [1:KMAX];
  logic [1:0] d_pass [1:KMAX];

  // Step k of the pass whose D(k) sits in dk: the dclks that start cycles 6..11 and 0 see k = 7..2 and 1.
  logic       upd_step;
  logic [2:0] k;
  logic [1:0] dsel;
  logic       upd;

  assign upd_step = (cyc_next == 4'd0) || (cyc_next >= 4'd6);
  assign k        = (cyc_next == 4'd0) ? 3'd1 : (upd_step ? 3'(4'd13 - cyc_next) : 3'd7);
  assign dsel     = d_pass[k];
  assign upd      = upd_step && pass_en && dsel[1] && !hold && !restart;
  assign upd_a    = upd && k[0];
  assign upd_b    = upd && !k[0];

  // D(k) that the coming dclk computes (k = 12 - cyc_next) is a dithered step k <= KMAX of the pass.
  logic [2:0] k_next;
  assign k_next = 3'(4'd12 - cyc_next);
  assign dk_en  = (cyc_next >= 4'(NCYC - KMAX)) && (cyc_next <= 4'(NCYC - 1)) && d_pass[k_next][1];

  // Gear: m = floor(log2(n)) + 1, clipped to MU_FAST..MU_FINE; the update shifts right by m - (WAF - DFRAC).
  logic [NPW-1:0] n_pass;
  logic [4:0]     lead;
  logic [4:0]     m;
  logic [4:0]     sh;

  always_comb begin
    lead = '0;
    for (int i = 0; i < NPW; i++) if (n_pass[i]) lead = 5'(i);
  end
  assign m  = (lead + 5'd1 < 5'(MU_FAST)) ? 5'(MU_FAST) : ((lead + 5'd1 > 5'(MU_FINE)) ? 5'(MU_FINE) : lead + 5'd1);
  assign sh = m - 5'(WAF - DFRAC);

  // e = D(k) - b(k), 2 b(k) = 2 inj(k) - d(k); v = d(k) e; inc = round(v 2**-sh), half up.
  logic signed [3:0]     base2;
  logic signed [DW+1:0]  base;
  logic signed [DW+1:0]  e;
  logic signed [DW+1:0]  v;
  logic signed [DW+1:0]  half;
  logic signed [DW+1:0]  inc;

  assign base2 = 4'(injk) - (dsel[0] ? 4'sd1 : -4'sd1);
  assign base  = (DW+2)'(base2) <<< (DFRAC - 1);
  assign e     = (DW+2)'(dk) - base;
  assign v     = dsel[0] ? e : -e;
  assign half  = (DW+2)'((DW+2)'(1) <<< sh) >>> 1;
  assign inc   = (v + half) >>> sh;

  // New weight of the updated pair, held within WMIN .. WMAX.
  logic signed [WAF+2:0] sum;
  logic [WAF:0]          a_new;

  assign sum   = $signed({2'b00, (k[0] ? a_a : a_b)}) + (WAF+3)'(inc);
  assign a_new = (sum < $signed({2'b00, WMIN})) ? WMIN : ((sum > $signed({2'b00, WMAX})) ? WMAX : sum[WAF:0]);

  // Gated clocks: each weight on its updates and restarts, the pass count and d_pass at cycle 0, d_cur in cycles
  // 1..KMAX; the registers take the same values at the same dclks as on dclk itself.
  logic clk_a, clk_b, clk_pass, clk_cur;

  cgate u_cg_a    (.clk(dclk), .rst(reset), .en(upd_a || restart), .gclk(clk_a));
  cgate u_cg_b    (.clk(dclk), .rst(reset), .en(upd_b || restart), .gclk(clk_b));
  cgate u_cg_pass (.clk(dclk), .rst(reset), .en(cyc_next == 4'd0), .gclk(clk_pass));
  cgate u_cg_cur  (.clk(dclk), .rst(reset), .en(cyc_next >= 4'd1 && cyc_next <= 4'(KMAX)), .gclk(clk_cur));

  always_ff @(posedge clk_a or posedge reset) begin
    if (reset)        a_a <= A_RESET;
    else if (restart) a_a <= A_RESET;
    else              a_a <= a_new;
  end

  always_ff @(posedge clk_b or posedge reset) begin
    if (reset)        a_b <= B_RESET;
    else if (restart) a_b <= B_RESET;
    else              a_b <= a_new;
  end

  always_ff @(posedge clk_pass or posedge reset) begin
    if (reset) begin
      n_pass <= '0;
      for (int i = 1; i <= KMAX; i++) d_pass[i] <= 2'b00;
    end else begin
      if (restart)                                      n_pass <= '0;
      else if (pass_en && n_pass != NPW'(1) << (NPW - 1)) n_pass <= n_pass + 1'b1;
      for (int i = 1; i <= KMAX; i++) d_pass[i] <= d_cur[i];
    end
  end

  always_ff @(posedge clk_cur or posedge reset) begin
    if (reset) for (int i = 1; i <= KMAX; i++) d_cur[i] <= 2'b00;
    else       d_cur[3'(cyc_next)] <= {dithers, pn};
  end

endmodule
