// grrng_ro_x1: enabled ring oscillator
module grrng_ro_x1 (EN, Y, VDD, VSS);
  input EN;
  output Y;
  inout VDD;
  inout VSS;

  // The model gives Y its stopped level only. A running ring has no logic level and no timed
  // edge from EN, and its frequency, current and swing are judged by the ro bench.
  assign Y = 1'b1;
endmodule
