// grrng_ro_x1 gated ring oscillator, behavioural model
module grrng_ro_x1 (EN, Y, VDD, VSS);
  input EN;
  output Y;
  inout VDD;
  inout VSS;

  // Y runs while EN is high, so we give it as x there and a logic check compares Y only while
  // the ring is stopped. A fixed level would be judged against the running ring and fail.
  assign Y = EN ? 1'bx : 1'b1;
endmodule
