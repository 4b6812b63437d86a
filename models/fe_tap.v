// fe_tap: well and substrate ties; no logic.
`timescale 1ns / 1ps
module fe_tap ();
endmodule
