// lawfulresidue model: the four comparators, each threshold from its ladder taps plus its own offset.
// Ladder: 16 units from refn to refp, VREF/16 a unit; comparator i trips when v > (tap_p - tap_n)/16 + offset.
module thresholds
  import model_pkg::*;
(
  input  real        v,
  output logic [3:0] cmp
);
  // taps, units above refn (cells/ladder.sp)
  localparam int T075 = 5;
  localparam int T085 = 7;
  localparam int T095 = 9;
  localparam int T105 = 11;
  // comparators -3/8, -1/8, +1/8, +3/8: (thp, thn)
  localparam int TAP_P [4] = '{T075, T085, T095, T105};
  localparam int TAP_N [4] = '{T105, T095, T085, T075};

  for (genvar i = 0; i < 4; i++) begin : g_cmp
    assign cmp[i] = v > (real'(TAP_P[i] - TAP_N[i]) / 16.0 + th_off[i]);
  end
endmodule
