// sporl_ctrl behind one input and one output vector, for ngspice's d_cosim.
module sporl_cosim (
  input  logic [26:0] din,
  output logic [28:0] dout
);

  sporl_ctrl logic_core (
    .ref_clk(din[0]),
    .rst_n  (din[1]),
    .lkd    (din[2]),
    .q      (din[14:3]),
    .addr   (din[17:15]),
    .wdata  (din[25:18]),
    .we     (din[26]),
    .msel   (dout[1:0]),
    .band   (dout[4:2]),
    .trim   (dout[9:5]),
    .pd     (dout[10]),
    .sel    (dout[12:11]),
    .div_rst(dout[13]),
    .cnt_en (dout[14]),
    .cnt_clr(dout[15]),
    .locked (dout[16]),
    .lol    (dout[17]),
    .cal_err(dout[18]),
    .busy   (dout[19]),
    .valid  (dout[20]),
    .rdata  (dout[28:21])
  );

endmodule
