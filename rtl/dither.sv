// lawfulresidue logic: decision, PN dither and DAC levels of one MDAC step.
//
// Counts the tripped comparators (bubble-proof), draws a PN bit on the three inner sub-ranges and sets the DAC
// bits of the pair that amplifies next, alternating C1 and C2 for half injections; skip forces an undithered
// zero injection (test mode's step 1). The spare step 12 injects 0 without dither: pair B sampled zero in cycle 11,
// so its output, where the opamp starts step 1, is the same in every conversion. Table and DAC coding: the logic
// notes, Sequence.
module dither (
  input  logic              dclk,
  input  logic              reset,
  input  logic [3:0]        cmp,
  input  logic              pn,
  input  logic              amp_b,
  input  logic              skip,
  input  logic              spare,
  output logic [2:0]        t,
  output logic              dithers,
  output logic signed [2:0] inj2,
  output logic [3:0]        dacA,
  output logic [3:0]        dacB
);

  logic       half_c2;   // the next half injection drives C2 (else C1)
  logic [3:0] dac_next;

  assign t = 3'({2'b00, cmp[0]} + {2'b00, cmp[1]} + {2'b00, cmp[2]} + {2'b00, cmp[3]});

  always_comb begin
    dithers = 1'b1;
    unique case (t)
      3'd0:    begin inj2 = -3'sd2; dithers = 1'b0; end
      3'd1:    inj2 = pn ? 3'sd0 : -3'sd2;
      3'd2:    inj2 = pn ? 3'sd1 : -3'sd1;
      3'd3:    inj2 = pn ? 3'sd2 : 3'sd0;
      default: begin inj2 = 3'sd2; dithers = 1'b0; end   // t = 4 (no other value occurs)
    endcase
    if (skip || spare) begin   // no PN drawn, half_c2 stays
      inj2    = 3'sd0;
      dithers = 1'b0;
    end
  end

  always_comb begin
    unique case (inj2)
      3'sd2:   dac_next = 4'b0101;                        // C1 +, C2 +
      -3'sd2:  dac_next = 4'b1010;                        // C1 -, C2 -
      3'sd1:   dac_next = half_c2 ? 4'b0100 : 4'b0001;    // C2 + or C1 +
      -3'sd1:  dac_next = half_c2 ? 4'b1000 : 4'b0010;    // C2 - or C1 -
      default: dac_next = 4'b0000;                        // inj = 0: both at vcm
    endcase
  end

  always_ff @(posedge dclk or posedge reset) begin
    if (reset) begin
      dacA    <= 4'b0000;
      dacB    <= 4'b0000;
      half_c2 <= 1'b0;
    end else begin
      if (amp_b) dacB <= dac_next;
      else       dacA <= dac_next;
      if (inj2 == 3'sd1 || inj2 == -3'sd1) half_c2 <= ~half_c2;
    end
  end

endmodule
