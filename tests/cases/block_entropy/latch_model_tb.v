// Testbench of the test-only latch model's own checks, judged by tests/test_block_entropy.tcl
`timescale 1ns / 1ps
module latch_model_tb;
  reg        reset = 1'b1;
  reg  [9:0] trim = 10'd512;
  wire       q;

  grrng_mlatch_x1 latch (.RESET(reset), .TRIM(trim), .Q(q));

  // Releases after a precharge of the given length, each resolving for 2 ns
  task release_after(input real precharge);
    begin
      reset = 1'b1;
      #(precharge) reset = 1'b0;
      #2;
    end
  endtask

  initial begin
    #1 reset = 1'b0;
    #2;
    $display("scenario precharge 0.6 ns");
    release_after(0.6);
    $display("scenario precharge 0.59 ns");
    release_after(0.59);

    $display("scenario TRIM with RESET rising");
    release_after(1.0);
    trim = 10'd513;
    reset = 1'b1;
    #1 reset = 1'b0;
    #2;

    $display("scenario TRIM 10 ps before RESET rises");
    trim = 10'd514;
    #0.01 reset = 1'b1;
    #1 reset = 1'b0;
    #2;

    $display("scenario Q after a release");
    reset = 1'b1;
    #1 reset = 1'b0;
    #0.39 $display("q %b", q);
    #0.02 $display("q %b", q);
    #0.5 reset = 1'b1;
    #0.09 $display("q %b", q);
    #0.02 $display("q %b", q);
    $finish;
  end
endmodule
