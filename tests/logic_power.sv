// lawfulresidue logic: switching activity of the routed netlist in a normal conversion sequence (flow/run.sh).
`timescale 1ns / 1ps

module logic_power;

  localparam real GA = 2.04, GB = 1.96, HA = 1.04, HB = 0.96;  // skewed pairs, as the converge run
  localparam int  NCYC  = 12;
  localparam int  NCONV = 384;    // conversions after reset
  localparam real AMP   = 0.95;   // sine, fraction of full scale
  localparam real FIN   = 47.0 / 384.0;  // cycles a conversion, coherent over the run
  localparam real PI    = 3.14159265358979;
  localparam realtime T = 166.667ns;     // dclk 6 MHz

  logic       dclk = 1'b0, reset = 1'b1, start = 1'b1, test_en = 1'b0, hold = 1'b0;
  logic [3:0] cmp = 4'b0000;
  wire        pair_b, in_sample, zero, bzero, valid, tdo, tframe;
  wire  [3:0] dacA, dacB;
  wire  [9:0] code;

  lawfulresidue_logic dut (
    .dclk, .reset, .start, .test_en, .hold, .cmp, .pair_b, .in_sample, .zero, .bzero, .dacA, .dacB, .code, .valid,
    .tdo, .tframe
  );

  real x;
  int  conv, codes, unknown;
  longint sum;

  function automatic real dac_inj(logic [3:0] d);
    real d1, d2;
    d1 = d[0] ? 1.0 : (d[1] ? -1.0 : 0.0);
    d2 = d[2] ? 1.0 : (d[3] ? -1.0 : 0.0);
    return (d1 + d2) / 2.0;
  endfunction

  // One dclk: the stage steps at the clk rise, the comparators settle 6 ns before dclk rises.
  task automatic one_cycle();
    if (in_sample)   x = (31.0 / 32.0) * AMP * $sin(2.0 * PI * FIN * conv);
    else if (pair_b) x = GB * x - HB * dac_inj(dacB);
    else             x = GA * x - HA * dac_inj(dacA);
    if (x > 1.5)  x = 1.5;
    if (x < -1.5) x = -1.5;
    cmp = {x > 0.375, x > 0.125, x > -0.125, x > -0.375};
    #6ns dclk = 1'b1;
    #(T / 2) dclk = 1'b0;
    #(T / 2 - 6ns);
    if (in_sample) conv++;
    if (valid) begin
      codes++;
      if ($isunknown(code)) unknown++;
      sum = sum + codes * code;
    end
  endtask

  initial begin
    x = 0.0; conv = 0; codes = 0; unknown = 0; sum = 0;
    // The reader takes the whole file from time 0 as the window: dump from the start, the cell pins included.
    $dumpfile("logic_power.vcd");
    $dumpvars(2, dut);
    #10ns;
    repeat (3) one_cycle();
    reset = 1'b0;
    repeat (NCONV * NCYC) one_cycle();
    $display("activity run = %0d dclk cycles, %0d conversions; %0d codes (checksum %0d), %0d unknown",
             3 + NCONV * NCYC, NCONV, codes, sum, unknown);
    $finish;
  end

endmodule
