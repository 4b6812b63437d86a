// fe_inv_1 with a semicolon missing after input A.
`timescale 1ns / 1ps
module fe_inv_1 (A, Y);
  input A
  output Y;
  assign Y = ~A;
endmodule
