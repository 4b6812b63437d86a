// fe_oterm: Y = REQ & !L; L is pulled to 1 in precharge and kept at its level in evaluate
`timescale 1ns / 1ps
module fe_oterm (REQ, L, Y);
  input REQ, L;
  output Y;
  // The keeper starts unknown, as the silicon's line does until the first precharge.
  reg kept;
  initial kept = 1'bx;
  // Read L one #0 later, once every change of this time step has reached it: Icarus may resume
  // the block before a crosspoint that lets go as REQ rises has, and the keeper would take a
  // stale 0. The loop also settles the keeper once at time 0.
  always begin
    #0;
    if (REQ === 1'b0)
      kept = 1'b1;
    else if (REQ !== 1'b1)
      kept = 1'bx;
    else
      kept = L;
    @(REQ or L);
  end
  // Weaker than a crosspoint's strong0, so a pull-down or a driven source wins. L stays an
  // input, as in Liberty and LEF, and Icarus coerces it to inout with a warning.
  assign (pull0, pull1) L = kept;
  assign Y = REQ & ~L;
endmodule
