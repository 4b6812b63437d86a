// The model of another cell under the name of fe_inv_1.
`timescale 1ns / 1ps
module fe_inv_2 (A, Y);
  input A;
  output Y;
  assign Y = ~A;
endmodule
