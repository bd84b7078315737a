// lawfulresidue model: the four comparators, each at the stage arithmetic's threshold plus its simulated offset.
module thresholds
  import model_pkg::*;
(
  input  real        v,
  output logic [3:0] cmp
);
  // -3/8, -1/8, +1/8, +3/8 of VREF; off_i = simulated trip less these (comp_thresholds)
  localparam real TH [4] = '{-0.375, -0.125, 0.125, 0.375};

  for (genvar i = 0; i < 4; i++) begin : g_cmp
    assign cmp[i] = v > (TH[i] + th_off[i]);
  end
endmodule
