// Every count difference and ratio through the trim unit, one line each.
`timescale 1ns / 1ps
module trim_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic [11:0] delta = 12'd0;
  logic [1:0]  msel = 2'd0;
  logic        done;
  logic [4:0]  code;

  sporl_trim dut (.*);

  always #5 clk = !clk;

  initial begin
    repeat (2) @(posedge clk);
    rst_n <= 1'b1;
    for (int ratio = 0; ratio < 3; ratio++) begin
      for (int difference = 1; difference < 4096; difference++) begin
        @(posedge clk);
        msel  <= 2'(ratio);
        delta <= 12'(difference);
        start <= 1'b1;
        @(posedge clk);
        start <= 1'b0;
        do @(posedge clk); while (!done);
        $display("trim %0d %0d %0d", ratio, difference, code);
      end
    end
    $finish;
  end

endmodule
