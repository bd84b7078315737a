// lawfulresidue logic: wrapper for ngspice's d_cosim (built by `ngspice vlnggen`, see the Makefile target cosim).
//
// vlnggen's shim hands d_cosim one input vector and one output vector, most significant bit first: the first
// node of the d_cosim input list is din[7], the last din[0]; the first node of the output list is dout[24] (bzero),
// the last dout[0] (pair_b).
//   din  = {test_en, start, reset, cmp[3:0], dclk}
//   dout = {bzero, tframe, tdo, valid, code[9:0], dacB[3:0], dacA[3:0], zero, in_sample, pair_b}
// A_PRESET, B_PRESET: the weights a_A, a_B, unsigned, 30 fractional bits (0.5 = 2**29), set with Verilator's -G.
// hold = 1: transistor benches run with calibration held, the weights stay at the presets (design review DR8).
module lawfulresidue_cosim #(
  parameter [31:0] A_PRESET = 32'd536870912,
  parameter [31:0] B_PRESET = 32'd536870912
) (
  input  [7:0]  din,
  output [24:0] dout
);

  lawfulresidue_logic #(.A_PRESET(A_PRESET), .B_PRESET(B_PRESET)) u_logic (
    .dclk      (din[0]),
    .cmp       (din[4:1]),
    .reset     (din[5]),
    .start     (din[6]),
    .test_en   (din[7]),
    .hold      (1'b1),
    .pair_b    (dout[0]),
    .in_sample (dout[1]),
    .zero      (dout[2]),
    .dacA      (dout[6:3]),
    .dacB      (dout[10:7]),
    .code      (dout[20:11]),
    .valid     (dout[21]),
    .tdo       (dout[22]),
    .tframe    (dout[23]),
    .bzero     (dout[24])
  );

endmodule
