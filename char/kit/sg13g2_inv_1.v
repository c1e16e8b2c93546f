// sg13g2_inv_1: behaviour of the kit's inverter, for the calibration
`timescale 1ns / 1ps
module sg13g2_inv_1 (Y, A, VDD, VSS);
  output Y;
  input A;
  inout VDD;
  inout VSS;

  not (Y, A);
endmodule
