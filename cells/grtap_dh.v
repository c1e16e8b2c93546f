// grtap_dh: double-height tap, supplies only
module grtap_dh (VDD, VSS);
  inout VDD;
  inout VSS;
endmodule
