// fe_dly: the PLA's matched delay; D1, D2 and Y follow A
`timescale 1ns / 1ps
module fe_dly (A, D1, D2, Y);
  input A;
  output D1, D2, Y;
  buf (D1, A);
  buf (D2, A);
  buf (Y, A);
endmodule
