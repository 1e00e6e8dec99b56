// Whole calibrations of sporl_ctrl against tables of counts, read from +cases=FILE.
`timescale 1ns / 1ps
module calibrate_tb;
  import sporl_pkg::*;

  logic        ref_clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        lkd = 1'b0;
  logic [11:0] q = 12'd0;
  logic [2:0]  addr = ADDR_STATUS;
  logic [7:0]  wdata = 8'd0;
  logic        we = 1'b0;
  logic [7:0]  rdata;
  logic [1:0]  msel;
  logic [2:0]  band;
  logic [4:0]  trim;
  logic        pd, div_rst, cnt_en, cnt_clr, locked, lol, cal_err, busy, valid;
  logic [1:0]  sel;

  sporl_ctrl dut (.*);

  always #5 ref_clk = !ref_clk;

  // COUNTER STAND-IN
  int zero_count[8], minus_count[8], plus_count[8];

  logic [1:0] last_sel;  // level of the last count before the release

  always @(negedge cnt_en) begin
    last_sel <= sel;
    case (sel)
      SEL_PLUS:  q <= 12'(plus_count[band]);
      SEL_MINUS: q <= 12'(minus_count[band]);
      default:   q <= 12'(zero_count[band]);
    endcase
  end

  always @(posedge cnt_clr) q <= 12'd0;

  // ONE CASE A LINE
  int    file, found, ratio, cycles;
  string path;

  task automatic write_register(input logic [2:0] where, input logic [7:0] value);
    @(negedge ref_clk);
    addr  <= where;
    wdata <= value;
    we    <= 1'b1;
    @(negedge ref_clk);
    we    <= 1'b0;
  endtask

  initial begin
    if (!$value$plusargs("cases=%s", path)) $fatal(1, "no +cases=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);
    while (!$feof(file)) begin
      found = $fscanf(file, "%d", ratio);
      if (found != 1) break;
      for (int index = 0; index < 8; index++) found += $fscanf(file, "%d", zero_count[index]);
      for (int index = 0; index < 8; index++) found += $fscanf(file, "%d", minus_count[index]);
      for (int index = 0; index < 8; index++) found += $fscanf(file, "%d", plus_count[index]);
      if (found != 25) $fatal(1, "garbled case line in %s", path);

      rst_n = 1'b0;
      #20 rst_n = 1'b1;
      if (ratio != 2) write_register(ADDR_CTRL, {6'd0, 2'(ratio)});

      cycles = 0;
      while (dut.state != ST_ACQUIRE && dut.state != ST_ERROR && cycles < 5000) begin
        @(posedge ref_clk);
        cycles++;
      end
      $display("calibration %0d %0d %0d %0d %0d %0d", ratio, band, trim, dut.level, cal_err, last_sel);
    end
    $finish;
  end

endmodule
