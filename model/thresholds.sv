// lawfulresidue model: the four comparators, each threshold from its ladder taps plus its own offset.
// Ladder: 16 units from refn to refp, VREF/16 a unit; comparator i trips when v > (tap_p - tap_n)/16 + offset.
module thresholds
  import model_pkg::*;
(
  input  real        v,
  output logic [3:0] cmp
);
  // taps (units above refn) of -3/8, -1/8, +1/8, +3/8: t075 5, t085 7, t095 9, t105 11
  localparam int TAP_P [4] = '{5, 7, 9, 11};
  localparam int TAP_N [4] = '{11, 9, 7, 5};

  for (genvar i = 0; i < 4; i++) begin : g_cmp
    assign cmp[i] = v > (real'(TAP_P[i] - TAP_N[i]) / 16.0 + th_off[i]);
  end
endmodule
