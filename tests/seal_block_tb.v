// Testbench of seal_block's identity read, judged from its log by tests/test_block_identity.tcl
`timescale 1ns / 1ps
module seal_block_tb;
  reg         clock = 1'b0;
  reg         reset_n = 1'b0;
  reg         identify = 1'b0;
  reg  [4:0]  identity_select = 5'd0;
  wire [15:0] random;
  wire        ready;
  wire [9:0]  trim_code;
  wire        identity_bit;
  integer     select;

  seal_block dut (
    .clock(clock), .reset_n(reset_n), .enable(1'b0), .latch_enable(1'b0), .read(1'b0),
    .identify(identify), .identity_select(identity_select), .random(random), .ready(ready),
    .trim_code(trim_code), .identity_bit(identity_bit)
  );

  // Bits that read 1 after power-up, against the model's default 0. The runner keeps this list.
  defparam dut.puf[0].sram.POWER_UP = 1'b1;
  defparam dut.puf[7].sram.POWER_UP = 1'b1;
  defparam dut.puf[13].sram.POWER_UP = 1'b1;
  defparam dut.puf[21].sram.POWER_UP = 1'b1;
  defparam dut.puf[31].sram.POWER_UP = 1'b1;

  always #5 clock = ~clock;

  // Inputs change on the falling edge, as a payload's would half a cycle after the rising one.
  initial begin
    repeat (2) @(negedge clock);
    reset_n = 1'b1;
    @(negedge clock);

    // +skip_identify reads the register with no identify pulse, which must not give the bits
    if (!$test$plusargs("skip_identify")) begin
      identify = 1'b1;
      @(negedge clock);
      identify = 1'b0;
    end

    // RE is high in this cycle, and the register has not captured yet
    identity_select = 5'd31;
    #1 $display("early 31 %b", identity_bit);

    // after the capture edge
    @(negedge clock);
    for (select = 0; select < 32; select = select + 1) begin
      identity_select = select;
      #1 $display("bit %0d %b", select, identity_bit);
    end
    $finish;
  end
endmodule
