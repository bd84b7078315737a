// lawfulresidue logic: reset test for Icarus (iverilog -g2012): no output is X or Z during or after reset.
`timescale 1ns / 1ps

module logic_reset;

  logic       dclk = 1'b0, reset = 1'bx, start = 1'bx, test_en = 1'bx, hold = 1'bx;
  logic [3:0] cmp = 4'bxxxx;
  logic       pair_b, in_sample, zero, bzero, valid, tdo, tframe;
  logic [3:0] dacA, dacB;
  logic [9:0] code;

  lawfulresidue_logic dut (
    .dclk, .reset, .start, .test_en, .hold, .cmp, .pair_b, .in_sample, .zero, .bzero, .dacA, .dacB, .code, .valid,
    .tdo, .tframe
  );

  wire [24:0] outs = {pair_b, in_sample, zero, bzero, dacA, dacB, code, valid, tdo, tframe};

  integer failures = 0;
  integer cases    = 0;
  integer seed     = 7;

  always #83.333 dclk = ~dclk;

  task automatic look(input string when);
    cases = cases + 1;
    if ($isunknown(outs)) begin
      failures = failures + 1;
      if (failures <= 10) $display("FAIL at %0t ps, %s: outputs %b", $time, when, outs);
    end
  endtask

  initial begin
    // Power-up: reset unknown, then high with every other input unknown; the outputs must be 0 or 1 from then on.
    #1 reset = 1'b1;
    #1 look("reset high, inputs unknown");
    repeat (6) @(posedge dclk) #2 look("reset high, inputs unknown, dclk running");
    // Known inputs, reset released between dclk edges; then 40 conversions with random decisions, test mode on
    // and off, hold on and off.
    start = 1'b1; test_en = 1'b0; hold = 1'b0; cmp = 4'b0011;
    @(posedge dclk) #2 look("reset high, inputs known");
    #40 reset = 1'b0;
    for (int i = 0; i < 40 * 12; i++) begin
      @(posedge dclk) #2 look("after reset");
      cmp     = 4'($urandom(seed));
      seed    = seed + 1;
      test_en = (i / 120) % 2 == 1;
      hold    = (i / 60) % 2 == 1;
    end
    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
    $finish;
  end

endmodule
