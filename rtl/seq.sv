// lawfulresidue logic: conversion sequencer.
//
// Counts the twelve cycles of a conversion and sets the pair alternation, the sampling cycle, pair B's zero sample
// and valid. A conversion runs when start is high at its cycle 0. valid flags a conversion that ran after one that
// ran: none for the first conversion after reset or after start rises (after reset it amplifies what pair B held
// through reset while the CMFBs settle). The pass during that first conversion covers one that never ran and gives
// no update (design review DR9).
module seq
  import lawfulresidue_pkg::*;
(
  input  logic       dclk,
  input  logic       reset,
  input  logic       start,
  output logic [3:0] cyc_next,   // the cycle that the coming dclk starts
  output logic       pair_b,
  output logic       in_sample,
  output logic       bzero,      // cycle 11: pair B samples zero
  output logic       valid,
  output logic       ran_now,    // the conversion now running ran
  output logic       ran_pass    // the conversion whose backward pass runs now ran
);

  logic [3:0] cyc;        // the cycle now running
  logic       ran_cur;    // the conversion now running ran
  logic       ran_prev;   // the one before it
  logic       ran_old;    // the one before that

  assign ran_now  = ran_cur;
  assign ran_pass = ran_prev;

  assign cyc_next = (cyc >= 4'(NCYC - 1)) ? 4'd0 : cyc + 4'd1;

  always_ff @(posedge dclk or posedge reset) begin
    if (reset) begin
      cyc       <= 4'(NCYC - 1);
      pair_b    <= 1'b0;     // as in cycle 11: A amplifies
      in_sample <= 1'b0;
      bzero     <= 1'b0;
      valid     <= 1'b0;
      ran_cur   <= 1'b0;
      ran_prev  <= 1'b0;
      ran_old   <= 1'b0;
    end else begin
      cyc       <= cyc_next;
      pair_b    <= ~cyc_next[0];
      in_sample <= (cyc_next == 4'd0);
      // The spare step amplifies zero: its output, where step 1 starts, never follows the conversion before.
      bzero     <= (cyc_next == 4'(NCYC - 1));
      valid     <= (cyc_next == 4'd0) && ran_prev && ran_old;
      if (cyc_next == 4'd0) begin
        ran_old  <= ran_prev;
        ran_prev <= ran_cur;
        ran_cur  <= start;
      end
    end
  end

endmodule
