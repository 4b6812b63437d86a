// fe_inv_1: Y = !A
`timescale 1ns / 1ps
module fe_inv_1 (A, Y);
  input A;
  output Y;
  assign Y = ~A;
endmodule
