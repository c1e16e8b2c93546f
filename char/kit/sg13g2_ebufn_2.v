// sg13g2_ebufn_2: behaviour of the kit's three-state buffer, for the calibration
`timescale 1ns / 1ps
module sg13g2_ebufn_2 (Z, A, TE_B, VDD, VSS);
  output Z;
  input A;
  input TE_B;
  inout VDD;
  inout VSS;

  bufif0 (Z, A, TE_B);
endmodule
