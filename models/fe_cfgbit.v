// fe_cfgbit: configuration bit; Q takes D while WN is low
`timescale 1ns / 1ps
module fe_cfgbit (D, WN, Q, QN);
  input D;
  input WN;
  output Q;
  output QN;
  reg state;
  // An unwritten bit reads x
  initial state = 1'bx;
  always @(D or WN)
    if (WN == 1'b0)
      state = D;
    else if (WN !== 1'b1 && state !== D)
      state = 1'bx;
  buf (Q, state);
  not (QN, state);
endmodule
