// lawfulresidue logic: test mode and serial test port.
//
// In test mode every other conversion's step 1 injects 0 undithered, so that pair B's steps dither too (design
// review DR1). Entering test mode restarts the correlator from its presets and opens a window of N_TEST
// conversions that counts each pair's updates and each comparator's 1 decisions; after the window's last pass
// tdo shifts out the sync word, both weights and the six counts, MSB first, one bit a dclk, with tframe high.
module test_port
  import lawfulresidue_pkg::*;
(
  input  logic         dclk,
  input  logic         reset,
  input  logic         test_en,
  input  logic         zero,
  input  logic [3:0]   cyc_next,
  input  logic         start,
  input  logic         ran_now,
  input  logic         ran_pass,
  input  logic [3:0]   cmp,
  input  logic         upd_a,
  input  logic         upd_b,
  input  logic [WAF:0] a_a,
  input  logic [WAF:0] a_b,
  output logic         restart,
  output logic         first_win,
  output logic         skip1,
  output logic         tdo,
  output logic         tframe
);

  typedef enum logic [1:0] {IDLE, RUN, FRAME, DONE} state_t;

  state_t                  state;
  logic [16:0]             wcnt;            // conversion of the window now running (0: the first)
  logic [CW-1:0]           n_upd_a;
  logic [CW-1:0]           n_upd_b;
  logic [CW-1:0]           n_hit [4];
  logic [FRAME_BITS-1:0]   sr;
  logic [7:0]              nbit;            // bits still to come after the one on tdo

  // The window opens at a cycle 0 in test mode where the conversion before ran and this one runs: never at the
  // first conversion after reset or start (design review DR9).
  assign restart   = (cyc_next == 4'd0) && test_en && (state == IDLE) && ran_now && start;
  assign first_win = (state == RUN) && (wcnt == '0);

  // A decision held at this dclk belongs to conversion wcnt of the window (d12 at the dclk of the next cycle 0);
  // it counts when that conversion and the one before it ran.
  logic count_hits;
  assign count_hits = (state == RUN) && (wcnt < 17'(N_TEST)) && ran_now && ran_pass && !restart;

  logic [FRAME_BITS-1:0] frame;
  assign frame = {SYNC, AW'(a_a >> (WAF - WFRAC)), AW'(a_b >> (WAF - WFRAC)), n_upd_a, n_upd_b,
                  n_hit[0], n_hit[1], n_hit[2], n_hit[3]};

  // Gated clock: outside RUN and FRAME the registers move only at the dclk that starts cycle 0.
  logic tclk;

  cgate u_cg (.clk(dclk), .rst(reset), .en(state == RUN || state == FRAME || cyc_next == 4'd0), .gclk(tclk));

  always_ff @(posedge tclk or posedge reset) begin
    if (reset) begin
      state   <= IDLE;
      wcnt    <= '0;
      n_upd_a <= '0;
      n_upd_b <= '0;
      for (int i = 0; i < 4; i++) n_hit[i] <= '0;
      sr      <= '0;
      nbit    <= '0;
      skip1   <= 1'b0;
      tdo     <= 1'b0;
      tframe  <= 1'b0;
    end else begin
      if (cyc_next == 4'd0) skip1 <= test_en && zero && !skip1;

      if (restart) begin
        state   <= RUN;
        wcnt    <= '0;
        n_upd_a <= '0;
        n_upd_b <= '0;
        for (int i = 0; i < 4; i++) n_hit[i] <= '0;
        tdo     <= 1'b0;
        tframe  <= 1'b0;
      end else if (cyc_next == 4'd0 && !test_en) begin
        state  <= IDLE;
        tdo    <= 1'b0;
        tframe <= 1'b0;
      end else begin
        unique case (state)
          RUN: begin
            if (cyc_next == 4'd0) wcnt <= wcnt + 1'b1;
            if (upd_a) n_upd_a <= n_upd_a + 1'b1;
            if (upd_b) n_upd_b <= n_upd_b + 1'b1;
            if (count_hits) for (int i = 0; i < 4; i++) n_hit[i] <= n_hit[i] + CW'(cmp[i]);
            // The last pass of the window ends at the dclk that starts cycle 0 of conversion N_TEST + 1.
            if (wcnt == 17'(N_TEST + 1) && cyc_next == 4'd1) begin
              state  <= FRAME;
              tdo    <= frame[FRAME_BITS-1];
              sr     <= frame << 1;
              nbit   <= 8'(FRAME_BITS - 1);
              tframe <= 1'b1;
            end
          end
          FRAME: begin
            if (nbit == 8'd0) begin
              state  <= DONE;
              tdo    <= 1'b0;
              tframe <= 1'b0;
            end else begin
              tdo  <= sr[FRAME_BITS-1];
              sr   <= sr << 1;
              nbit <= nbit - 1'b1;
            end
          end
          default: ;
        endcase
      end
    end
  end

endmodule
