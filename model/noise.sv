// lawfulresidue model: one noise source, a fresh normal draw of rms sigma (VREF) at each clk rise.
module noise
  import model_pkg::*;
(
  input  logic clk,
  input  real  sigma,
  output real  n
);
  initial n = 0.0;
  always @(posedge clk) n <= (sigma > 0.0) ? sigma * gauss() : 0.0;
endmodule
