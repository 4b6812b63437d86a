// fe_inv_1, with other module names in comments and a string only.
`timescale 1ns / 1ps
/* Not module fe_inv_2: that cell has no model yet. */
module fe_inv_1 (A, Y);
  input A;
  output Y;
  assign Y = ~A;  // as module fe_inv_2 would
  initial if (0) $display("module fe_inv_3");
endmodule
