// fe_xpt: the bit as in fe_cfgbit; PD is pulled to 0 while A and the bit are both 1, else z
`timescale 1ns / 1ps
module fe_xpt (A, D, WN, PD);
  input A, D, WN;
  output PD;
  reg state;
  initial state = 1'bx;
  // An unknown WN may have written D, so the bit is x unless it already holds D
  always @(D or WN)
    if (WN === 1'b0)
      state = D;
    else if (WN !== 1'b1 && state !== D)
      state = 1'bx;
  // Strong, so that it wins over the weaker drive of the head cells on the line
  bufif1 (strong0, highz1) pulldown_stack (PD, 1'b0, A & state);
endmodule
