// Every output of sporl_ctrl must be known from reset on, with the inputs unknown during reset.
`timescale 1ns / 1ps
module reset_tb;

  logic        ref_clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        lkd = 1'bx;
  logic [11:0] q = 'x;
  logic [2:0]  addr = 'x;
  logic [7:0]  wdata = 'x;
  logic        we = 1'bx;
  logic [7:0]  rdata;
  logic [1:0]  msel;
  logic [2:0]  band;
  logic [4:0]  trim;
  logic        pd, div_rst, cnt_en, cnt_clr, locked, lol, cal_err, busy, valid;
  logic [1:0]  sel;

  sporl_ctrl dut (.*);

  logic [36:0] outputs;
  logic [36:0] unknown = '0;

  assign outputs = {rdata, msel, band, trim, pd, sel, div_rst, cnt_en, cnt_clr, locked, lol,
                    cal_err, busy, valid};

  always #5 ref_clk = !ref_clk;

  // SAMPLE
  // every output bit that is ever x or z after reset is counted once
  task automatic sample();
    for (int bit_index = 0; bit_index < $bits(outputs); bit_index++)
      if ($isunknown(outputs[bit_index])) unknown[bit_index] = 1'b1;
  endtask

  initial begin
    #1 rst_n = 1'b0;
    #1 sample();
    repeat (4) begin
      @(negedge ref_clk);
      sample();
    end

    @(negedge ref_clk);
    lkd   = 1'b0;
    q     = '0;
    addr  = '0;
    wdata = '0;
    we    = 1'b0;
    rst_n = 1'b1;
    repeat (300) begin
      @(negedge ref_clk);
      sample();
    end

    $display("reset_unknown = %0d", $countones(unknown));
    $finish;
  end

endmodule
