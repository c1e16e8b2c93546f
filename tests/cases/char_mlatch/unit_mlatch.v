// unit_mlatch: precharged pair for the generator's unit tests
`timescale 1ns / 1ps
module unit_mlatch (R, T, Q, VDD, VSS);
  input R;
  input [1:0] T;
  output Q;
  inout VDD;
  inout VSS;

  reg level = 1'b1;

  always @(posedge R)
    level = 1'b0;

  assign Q = level;
endmodule
