// lawfulresidue logic: PN bit generator, x^31 + x^28 + 1 from a fixed seed; advances only when a step dithers.
module lfsr
  import lawfulresidue_pkg::*;
(
  input  logic dclk,
  input  logic reset,
  input  logic adv,
  output logic pn
);

  logic [30:0] s;

  always_ff @(posedge dclk or posedge reset) begin
    if (reset)    s <= LFSR_SEED;
    else if (adv) s <= {s[29:0], s[30] ^ s[27]};
  end

  assign pn = s[30];

endmodule
