// lawfulresidue: replay of a transistor run's recorded decisions through the cosim wrapper (benches/converter_dc.py).
`timescale 1ns / 1ps

module replay_tb #(
  parameter [31:0] A_PRESET = 32'd536870912,   // the run's weights: 30 fractional bits
  parameter [31:0] B_PRESET = 32'd536870912
);

  localparam [31:0] RESET_PRESET = 32'd536870912;   // 0.5, the transient's own presets

  logic [7:0]  din;    // {test_en, start, reset, cmp[3:0], dclk}
  logic [24:0] dout_w;   // {bzero, tframe, tdo, valid, code, dacB, dacA, zero, in_sample, pair_b}
  logic [24:0] dout_r;

  lawfulresidue_cosim #(.A_PRESET(A_PRESET), .B_PRESET(B_PRESET)) u_w (.din(din), .dout(dout_w));
  lawfulresidue_cosim #(.A_PRESET(RESET_PRESET), .B_PRESET(RESET_PRESET)) u_r (.din(din), .dout(dout_r));

  // +decisions=FILE: one hex digit a dclk rise, cmp[3:0]; +extra=N: rises after the file, comparators low.
  // Prints "edge N W R": both instances' dout after each rise, seven hex digits (25 bits).
  string  path;
  int     fd;
  int     n;
  int     extra;
  int     edge_no;
  logic [3:0] c;

  initial begin
    if (!$value$plusargs("decisions=%s", path)) begin
      $display("replay: no +decisions=FILE");
      $fatal(1);
    end
    if (!$value$plusargs("extra=%d", extra)) extra = 0;
    fd = $fopen(path, "r");
    if (fd == 0) begin
      $display("replay: cannot open %s", path);
      $fatal(1);
    end
    din = 8'b0110_0000;          // start high, reset high
    #50 din[5] = 1'b0;           // reset released between two dclk rises
    edge_no = 0;
    #50;
    forever begin
      n = $fscanf(fd, "%h\n", c);
      if (n != 1) break;
      din[4:1] = c;
      #10 din[0] = 1'b1;
      #10 $display("edge %0d %07h %07h", edge_no, dout_w, dout_r);
      din[0] = 1'b0;
      edge_no++;
    end
    $fclose(fd);
    repeat (extra) begin
      din[4:1] = 4'b0000;
      #10 din[0] = 1'b1;
      #10 $display("edge %0d %07h %07h", edge_no, dout_w, dout_r);
      din[0] = 1'b0;
      edge_no++;
    end
    $display("replay: %0d edges", edge_no);
    $finish(0);
  end

endmodule
