// Testbench of seal_block's entropy sources and trim loop, judged from its log by
// tests/test_block_entropy.tcl
`timescale 1ns / 1ps
module seal_block_entropy_tb;
  reg         clock = 1'b0;
  reg         reset_n = 1'b0;
  reg         enable = 1'b0;
  reg         latch_enable = 1'b0;
  wire [15:0] random;
  wire        ready;
  wire [9:0]  trim_code;
  wire        identity_bit;
  reg  [9:0]  last_code;
  integer     cycle = 0;
  integer     cycles;
  reg         trace;

  seal_block dut (
    .clock(clock), .reset_n(reset_n), .enable(enable), .latch_enable(latch_enable), .read(1'b0),
    .identify(1'b0), .identity_select(5'd0), .random(random), .ready(ready), .trim_code(trim_code),
    .identity_bit(identity_bit)
  );

  always #5 clock = ~clock;

  always @(posedge clock)
    cycle = cycle + 1;

  // Per cycle, the register, RESET, Q and the ring's first sample, which the judge replays
  always @(negedge clock)
    if (trace)
      $display("cycle %0d %h %b %b %b", cycle, random, dut.precharge, dut.latch_out, dut.first_sample);

  always @(negedge clock)
    if (reset_n && trim_code !== last_code) begin
      $display("code %0d %0d", cycle, trim_code);
      last_code = trim_code;
    end

  // Inputs change on the falling edge, as a payload's would half a cycle after the rising one.
  initial begin
    if (!$value$plusargs("cycles=%d", cycles))
      cycles = 1000;
    trace = $test$plusargs("trace");
    last_code = 10'bx;
    repeat (2) @(negedge clock);
    reset_n = 1'b1;
    @(negedge clock);

    enable = $test$plusargs("ring");
    latch_enable = $test$plusargs("latch");
    $display("start %0d %b %b", cycle, enable, latch_enable);
    repeat (cycles) @(negedge clock);
    $display("end %0d", cycle);
    $finish;
  end
endmodule
