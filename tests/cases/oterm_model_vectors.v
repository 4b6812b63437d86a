// An OR-plane output head driven as signoff's logic check drives a cell: REQ and L
`timescale 1ns / 1ps
module oterm_vectors;
  reg [0:1] vector;
  wire [0:1] in = vector;
  wire Y;
  fe_oterm head (.REQ(in[0]), .L(in[1]), .Y(Y));
  initial begin
    #1;
    `include "vectors.vh"
  end
endmodule
