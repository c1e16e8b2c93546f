// sg13g2_nand2_1: behaviour of the kit's NAND2, for the calibration
`timescale 1ns / 1ps
module sg13g2_nand2_1 (Y, A, B, VDD, VSS);
  output Y;
  input A;
  input B;
  inout VDD;
  inout VSS;

  nand (Y, A, B);
endmodule
