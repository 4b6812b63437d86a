// fe_fill_2: rails and wells only; no logic.
`timescale 1ns / 1ps
module fe_fill_2 ();
endmodule
