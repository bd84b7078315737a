// lawfulresidue logic: top.
//
// Clocked by dclk (clk + 6 ns, rising edge); reset asynchronous, active high. Every output is a registered level.
// Ports:
//   start    high: convert continuously (valid needs start; the sequencer, the pair alternation and the DAC levels
//            run whatever start does)
//   test_en  test mode: pair A samples vcm instead of the input (zero = test_en, loaded at the start of cycle 0; the analog phases
//            gate it with cycle 0)
//   cmp[3:0] comparators, latched at clk rise: cmp[0] -3/8, cmp[1] -1/8, cmp[2] +1/8, cmp[3] +3/8, 1 when x is above
//   pair_b   1: pair B amplifies in this cycle (even cycles), 0: pair A (odd cycles)
//   in_sample cycle 0: pair A samples, the comparator mux takes the input pins
//   dacA, dacB DAC bits of each pair, {C2 -, C2 +, C1 -, C1 +}
//   code, valid 10-bit code; valid is high for one cycle (cycle 0), once a conversion that ran
//   tdo, tframe serial test port: held at 0 (the port, the weight correlator and the test-mode dithering rules
//            are not built yet)
// Parameters A_PRESET, B_PRESET: weights a_A, a_B, unsigned, 30 fractional bits (0.5 = 2**29).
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
  input  logic [3:0] cmp,
  output logic       pair_b,
  output logic       in_sample,
  output logic       zero,
  output logic [3:0] dacA,
  output logic [3:0] dacB,
  output logic [9:0] code,
  output logic       valid,
  output logic       tdo,
  output logic       tframe
);

  logic [3:0]        cyc_next;
  logic [2:0]        t;
  logic              dithers;
  logic              pn;
  logic signed [2:0] inj2;

  seq u_seq (
    .dclk, .reset, .start, .cyc_next, .pair_b, .in_sample, .valid
  );

  lfsr u_lfsr (
    .dclk, .reset, .adv(dithers), .pn
  );

  // The coming cycle's pair: B in even cycles (cycle 0 amplifies the spare step 12), A in odd cycles.
  dither u_dither (
    .dclk, .reset, .cmp, .pn, .amp_b(~cyc_next[0]), .t, .dithers, .inj2, .dacA, .dacB
  );

  correct #(.A_PRESET(A_PRESET), .B_PRESET(B_PRESET)) u_correct (
    .dclk, .reset, .cyc_next, .t, .inj2, .code
  );

  // Not built yet: test-mode dithering rules and the serial test port.
  // zero is loaded only at the dclk that starts cycle 0 and held for the whole conversion: a test_en edge in
  // mid-conversion must not move the zero-input switches or the comparator mux (the phases block gates them
  // with in_sample and with a delayed copy of it).
  always_ff @(posedge dclk or posedge reset) begin
    if (reset)                zero <= 1'b0;
    else if (cyc_next == 4'd0) zero <= test_en;
  end

  assign tdo    = 1'b0;
  assign tframe = 1'b0;

endmodule
