// lawfulresidue model: the injection of one pair from its DAC bits {C2 -, C2 +, C1 -, C1 +}, units of VREF.
// inj = (D1 (1 + m/2) + D2 (1 - m/2)) / 2, D = +1, -1, or 0 (capacitor at vcm); m the C1/C2 mismatch.
module injection
  import model_pkg::*;
(
  input  logic [3:0] dac,
  output real        inj
);
  real d1, d2;
  assign d1  = dac[0] ? 1.0 : (dac[1] ? -1.0 : 0.0);
  assign d2  = dac[2] ? 1.0 : (dac[3] ? -1.0 : 0.0);
  assign inj = (d1 * (1.0 + m_c12 / 2.0) + d2 * (1.0 - m_c12 / 2.0)) / 2.0;
endmodule
