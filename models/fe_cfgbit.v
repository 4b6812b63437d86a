// fe_cfgbit: Q takes D while WN is low, and holds while WN is high; unwritten, Q is x
`timescale 1ns / 1ps
module fe_cfgbit (D, WN, Q, QN);
  input D, WN;
  output Q, QN;
  reg state;
  initial state = 1'bx;
  always @(D or WN)
    if (!WN) state = D;
  assign Q = state;
  assign QN = ~state;
endmodule
