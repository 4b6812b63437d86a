// An OR-plane output head with one fe_xpt and a strong source on L, run through the test's steps
`timescale 1ns / 1ps
module oterm_steps;
  reg REQ, A, D, WN, source;
  wire L, Y;
  fe_oterm head (.REQ(REQ), .L(L), .Y(Y));
  fe_xpt crosspoint (.A(A), .D(D), .WN(WN), .PD(L));
  // A strong source as signoff's logic check drives L; z leaves L to the cells
  assign L = source;
  // Report any z on L after time 0, and one at time 0 that outlasts it: every net is z there
  // until its drivers are first evaluated
  always @(L)
    if (L === 1'bz) begin
      if ($time == 0)
        #0.001;
      if (L === 1'bz)
        $display("FLOAT %0t", $time);
    end
  task step(input integer number, input req, input a, input level);
    begin
      REQ = req;
      A = a;
      source = level;
      #1 $display("STEP %0d L=%b Y=%b", number, L, Y);
    end
  endtask
  // Write the crosspoint's bit while the head is still in its power-up state. WN falls after
  // time 0, so that the bit's model sees the write whatever order the blocks start in.
  initial begin
    REQ = 1'b1;
    A = 1'b0;
    source = 1'bz;
    D = 1'b1;
    WN = 1'b1;
    #1 WN = 1'b0;
    #1 WN = 1'b1;
    `include "steps.vh"
  end
endmodule
