// lawfulresidue logic: top.
//
// Sequencer, PN generator, dither encoder, backward correction, weight correlator and test port of the cyclic
// stage, all clocked by dclk with registered outputs and an asynchronous reset. Ports, sequence and formats: the
// logic notes.
module lawfulresidue_logic
  import lawfulresidue_pkg::*;
#(
  parameter int unsigned A_PRESET = 32'd1 << (WFRAC - 1),
  parameter int unsigned B_PRESET = 32'd1 << (WFRAC - 1)
) (
  input  logic       dclk,
  input  logic       reset,
  input  logic       start,
  input  logic       test_en,
  input  logic       hold,
  input  logic [3:0] cmp,
  output logic       pair_b,
  output logic       in_sample,
  output logic       zero,
  output logic       bzero,
  output logic [3:0] dacA,
  output logic [3:0] dacB,
  output logic [9:0] code,
  output logic       valid,
  output logic       tdo,
  output logic       tframe
);

  logic [3:0]           cyc_next;
  logic [2:0]           t;
  logic                 dithers;
  logic                 pn;
  logic signed [2:0]    inj2;
  logic                 ran_now;
  logic                 ran_pass;
  logic signed [DW-1:0] dk;
  logic signed [2:0]    injk;
  logic [WAF:0]         a_a;
  logic [WAF:0]         a_b;
  logic                 upd_a;
  logic                 upd_b;
  logic                 restart;
  logic                 skip1;
  logic                 first_win;
  logic                 pass_en;
  logic                 dk_en;

  seq u_seq (
    .dclk, .reset, .start, .cyc_next, .pair_b, .in_sample, .bzero, .valid, .ran_now, .ran_pass
  );

  lfsr u_lfsr (
    .dclk, .reset, .adv(dithers), .pn
  );

  // The coming cycle's pair: B in even cycles (cycle 0 amplifies the spare step 12), A in odd cycles.
  dither u_dither (
    .dclk, .reset, .cmp, .pn, .amp_b(~cyc_next[0]), .skip(skip1 && cyc_next == 4'd1),
    .spare(cyc_next == 4'd0), .t, .dithers, .inj2,
    .dacA, .dacB
  );

  correct u_correct (
    .dclk, .reset, .cyc_next, .t, .inj2, .a_a(a_a[WAF-1:0]), .a_b(a_b[WAF-1:0]), .dk_en, .dk, .injk, .code
  );

  // A pass updates when its conversion ran (DR9); the test window's first conversion runs the pass of one before it.
  assign pass_en = ran_pass && !first_win;

  correlate #(.A_PRESET(A_PRESET), .B_PRESET(B_PRESET)) u_correlate (
    .dclk, .reset, .restart, .hold, .pass_en, .cyc_next, .dithers, .pn, .dk, .injk, .a_a, .a_b, .upd_a, .upd_b,
    .dk_en
  );

  test_port u_test_port (
    .dclk, .reset, .test_en, .zero, .cyc_next, .start, .ran_now, .ran_pass, .cmp, .upd_a, .upd_b, .a_a, .a_b,
    .restart, .first_win, .skip1, .tdo, .tframe
  );

  // zero moves only at the dclk that starts cycle 0: a test_en edge in mid-conversion must not reach the
  // zero-input switches or the comparator mux.
  always_ff @(posedge dclk or posedge reset) begin
    if (reset)                 zero <= 1'b0;
    else if (cyc_next == 4'd0) zero <= test_en;
  end

endmodule
