// Top of the d_cosim library, which vlnggen names after this file.
module sporl_logic (
  input  [26:0] din,
  output [28:0] dout
);

  sporl_cosim vectors (.din(din), .dout(dout));

endmodule
