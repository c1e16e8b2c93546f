// grtap_dh well and substrate tap, no logic
module grtap_dh (VDD, VSS);
  inout VDD;
  inout VSS;
endmodule
