// bs_inv_1 functional model
`timescale 1ns/1ps
module bs_inv_1 (A, Y);
  input A;
  output Y;
  assign Y = ~A;
endmodule
