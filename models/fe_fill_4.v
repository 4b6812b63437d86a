// fe_fill_4: rails and wells only; no logic.
`timescale 1ns / 1ps
module fe_fill_4 ();
endmodule
