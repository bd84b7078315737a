// lawfulresidue logic: command bench (no corners: the logic's function does not depend on the analog corner).
// Prints one line a failure ("FAIL ..."), then "failures = N" and "cases = M" over all runs; a non-zero exit
// status only when the bench could not run.
`timescale 1ns / 1ps

module logic_tb;

  // Sequence, encoder and codes with preset weights, hold high.
  logic_run #(.NAME("ideal")) u_ideal ();
  logic_run #(.NAME("skewed"), .GA(1.97), .GB(1.985), .HA(0.99), .HB(1.005)) u_skewed ();
  // Correlator from reset weights on pairs at +2 % and -2 %.
  logic_conv #(.NAME("converge")) u_conv ();

  initial begin
    wait (u_ideal.done && u_skewed.done && u_conv.done);
    $display("failures = %0d", u_ideal.failures + u_skewed.failures + u_conv.failures);
    $display("cases = %0d", u_ideal.cases + u_skewed.cases + u_conv.cases);
    $finish(0);
  end

endmodule
