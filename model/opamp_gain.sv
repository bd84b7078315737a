// lawfulresidue model: the opamp's gain against its output level, and its output limit.
// The fitted line holds the gain error at zero output; y = y_lin (1 - (eps(y_lin) - eps(0))), then clipped.
module opamp_gain
  import model_pkg::*;
(
  input  real y_lin,
  output real y
);
  real y_g;
  assign y_g = y_lin * (1.0 - (eps_at(y_lin) - eps_at(0.0)));
  assign y   = (y_g > y_sat) ? y_sat : ((y_g < -y_sat) ? -y_sat : y_g);
endmodule
