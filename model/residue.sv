// lawfulresidue model: one residue line, y = g x - h inj + c (units of VREF).
module residue (
  input  real g,
  input  real h,
  input  real c,
  input  real x,
  input  real inj,
  output real y
);
  assign y = g * x - h * inj + c;
endmodule
