// fe_inv_1 followed by a second module.
`timescale 1ns / 1ps
module fe_inv_1 (A, Y);
  input A;
  output Y;
  assign Y = ~A;
endmodule

module fe_inv_1_helper (A);
  input A;
endmodule
