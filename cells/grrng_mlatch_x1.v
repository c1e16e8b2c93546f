// grrng_mlatch_x1: entropy latch with a ten-bit offset trim
`timescale 1ns / 1ps
module grrng_mlatch_x1 (RESET, TRIM, Q, VDD, VSS);
  input RESET;
  input [9:0] TRIM;
  output Q;
  inout VDD;
  inout VSS;

  // Seed of the draws. Every run repeats the same sequence, and a testbench gives instances
  // their own sequences by a parameter override.
  parameter integer SEED = 1;

  // Q is 0 while RESET is high and takes the next draw when RESET falls from high. TRIM only
  // shifts the balance of the pair, so it is not read. Q starts at 1, as a low and b high at
  // power-up (Liberty's state 0). An unknown RESET makes Q unknown until the next reset.
  integer seed = SEED;
  integer draw;
  reg level = 1'b1;
  reg precharged = 1'b0;

  // each release takes the sign of the next draw
  always @(RESET)
    if (RESET === 1'b1) begin
      precharged = 1'b1;
      level = 1'b0;
    end else if (RESET === 1'b0) begin
      if (precharged) begin
        draw = $random(seed);
        level = draw[31];
      end
      precharged = 1'b0;
    end else begin
      precharged = 1'b0;
      level = 1'bx;
    end

  assign Q = level;
endmodule
