// fe_inv_1: Y = ¬A, written in Latin-1.
`timescale 1ns / 1ps
module fe_inv_1 (A, Y);
  input A;
  output Y;
  assign Y = ~A;
endmodule
