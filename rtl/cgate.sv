// lawfulresidue logic: clock gate; en is taken while clk is low, so gclk has no glitch.
module cgate (
  input  logic clk,
  input  logic en,
  output logic gclk
);

  logic en_l;

  always_latch if (!clk) en_l = en;

  assign gclk = clk & en_l;

endmodule
