// grrng_ro_x1: enabled ring oscillator
`timescale 1ns / 1ps
module grrng_ro_x1 (EN, Y, VDD, VSS);
  input EN;
  output Y;
  inout VDD;
  inout VSS;

  // Half period of Y in ns. char/verilog.tcl writes each corner's value from the Liberty
  // into verilog/grrng_ro_x1.v, so this behaviour is not simulated as it stands.
  parameter real HALF_PERIOD = 0.0;

  // Yosys parses no wait, forever or disable, so synthesis sees the ports only.
`ifndef SYNTHESIS
  reg level;

  // Y takes its stopped level from EN itself, so it is 1 in the same time step as EN falls.
  assign Y = (EN === 1'b0) ? 1'b1 : (EN === 1'b1) ? level : 1'bx;

  initial
    if (HALF_PERIOD < 0.001)
      $fatal(1, "%m: HALF_PERIOD of %f ns is below the 1 ps step", HALF_PERIOD);

  // ring
  always begin : run
    level = 1'b1;
    wait (EN === 1'b1);
    forever #(HALF_PERIOD) level = ~level;
  end

  // Any change that leaves EN other than 1 kills the pending toggle, so the next rise starts a
  // fresh phase. The ring waits on the level of EN, not on a posedge, so a rise in the same time
  // step as the fall cannot be lost.
  always @(EN)
    if (EN !== 1'b1)
      disable run;
`endif
endmodule
