// lawfulresidue logic: clock gate; en is taken while clk is low, so gclk has no glitch. Reset opens it, so that the
// registers behind it see dclk during reset as ungated ones do (a reset high from time 0 has no edge to act on).
module cgate (
  input  logic clk,
  input  logic rst,
  input  logic en,
  output logic gclk
);

  logic en_l;

  always_latch if (!clk) en_l = en || rst;

  assign gclk = clk & en_l;

endmodule
