// fe_cfgbit: Q takes D while WN is low, and holds while WN is high; unwritten, Q is x
`timescale 1ns / 1ps
module fe_cfgbit (D, WN, Q, QN);
  input D, WN;
  output Q, QN;
  reg state;
  initial state = 1'bx;
  // An unknown WN may have written D, so the bit is x unless it already holds D
  always @(D or WN)
    if (WN === 1'b0)
      state = D;
    else if (WN !== 1'b1 && state !== D)
      state = 1'bx;
  assign Q = state;
  assign QN = ~state;
endmodule
