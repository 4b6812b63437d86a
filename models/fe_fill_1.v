// fe_fill_1: rails and wells only; no logic.
`timescale 1ns / 1ps
module fe_fill_1 ();
endmodule
