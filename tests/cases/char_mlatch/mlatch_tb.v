// Testbench of the grrng_mlatch_x1 model: power-up, resets, draws of two seeds, an unknown RESET
`timescale 1ns / 1ps
module mlatch_tb;
  reg reset;
  reg [9:0] trim = 10'd0;
  wire first, same, other;
  integer i;

  grrng_mlatch_x1 first_latch (.RESET(reset), .TRIM(trim), .Q(first));
  grrng_mlatch_x1 same_latch (.RESET(reset), .TRIM(trim), .Q(same));
  grrng_mlatch_x1 #(.SEED(112336)) other_latch (.RESET(reset), .TRIM(trim), .Q(other));

  // RESET goes from x to 0 at power-up, which is no release. The first draw of seed 112336 is 0,
  // so a draw there would show.
  initial begin
    reset = 1'b0;
    #1 $display("start %b %b", first, other);
    for (i = 0; i < 32; i = i + 1) begin
      reset = 1'b1;
      trim = i;
      #1 $display("high %b", first);
      reset = 1'b0;
      #1 $display("draw %b %b %b", first, same, other);
    end
    reset = 1'bx;
    #1 $display("unknown %b", first);
    reset = 1'b0;
    #1 $display("after %b", first);
    reset = 1'b1;
    #1 $display("again %b", first);
    $finish;
  end
endmodule
