// unit_inv: inverter behaviour for the characteriser's unit tests
`timescale 1ns / 1ps
module unit_inv (Y, A, VDD, VSS);
  output Y;
  input A;
  inout VDD;
  inout VSS;

  // The generator writes each corner's value here from the Liberty.
  parameter real PERIOD = 0.0;

  not (Y, A);
endmodule
