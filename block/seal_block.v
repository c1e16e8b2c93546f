// Entropy block that a payload reads, built from the library's row cells and kit flops.
//
// A payload sets enable to start the ring oscillator. Its output is sampled on the system clock
// by two flops, and each sample is shifted into a 16-bit register. Once 16 samples have entered
// since the last read, ready is asserted, and a read pulse clears the count.
module seal_block (
  input         clock,
  input         reset_n,
  input         enable,
  input         read,
  output [15:0] random,
  output        ready
);

  reg        running;
  wire       ring_out;
  reg        first_sample;
  reg        second_sample;
  reg [15:0] shift;
  reg [4:0]  count;

  // ring and its row ends
  grrng_ro_x1 ring (.EN(running), .Y(ring_out));
  (* keep *) grtap_dh tap_left ();
  (* keep *) grtap_dh tap_right ();

  // enable register
  always @(posedge clock or negedge reset_n)
    if (!reset_n)
      running <= 1'b0;
    else
      running <= enable;

  // sampler
  always @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      first_sample <= 1'b0;
      second_sample <= 1'b0;
    end else begin
      first_sample <= ring_out;
      second_sample <= first_sample;
    end

  // shift register and count
  always @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      shift <= 16'd0;
      count <= 5'd0;
    end else begin
      if (running)
        shift <= {shift[14:0], second_sample};
      if (read)
        count <= 5'd0;
      else if (running && !count[4])
        count <= count + 5'd1;
    end

  assign random = shift;
  assign ready = count[4];

endmodule
