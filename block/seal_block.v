// Entropy and identity block for a payload, built from the library's row cells and kit flops.
//
// A payload sets enable to start the ring oscillator. Its output is sampled on the system clock
// by two flops, and each sample is shifted into a 16-bit register. Once 16 samples have entered
// since the last read, ready is asserted, and a read pulse clears the count.
//
// latch_enable starts the entropy latch, which is released once every three cycles and sampled
// through two flops in the same way. With the latch on, one bit a release enters the register,
// and with the ring on as well that bit is the latch's sample XOR the ring's. A calibration loop
// steps the latch's TRIM code toward an even share of ones, and trim_code shows the code.
//
// The identity is 32 power-up PUF bits. A payload holds identify high for one cycle, the next
// cycle drives every bit onto its own net, and the edge that ends that cycle captures all 32
// into a register. identity_select then names the captured bit that appears on identity_bit.
module seal_block (
  input         clock,
  input         reset_n,
  input         enable,
  input         latch_enable,
  input         read,
  input         identify,
  input  [4:0]  identity_select,
  output [15:0] random,
  output        ready,
  output [9:0]  trim_code,
  output        identity_bit
);

  // Calibration window in releases, and the dead band in ones either side of half the window.
  // At an even share a window of 256 counts 128 ones with a sigma of 8. With a band of 16, a
  // balanced latch steps in 4 % of windows, and one whose share is 0.4 or 0.6 steps toward
  // balance in 88 % of them.
  localparam WINDOW = 256;
  localparam DEAD_BAND = 16;

  reg         running;
  wire        ring_out;
  reg         first_sample;
  reg         second_sample;
  reg  [15:0] shift;
  reg  [4:0]  count;
  reg         reading;
  wire [31:0] puf_out;
  reg  [31:0] identity;

  reg         latch_running;
  reg         precharge;
  reg         resolve;
  reg         hold;
  wire        latch_out;
  reg         latch_first;
  reg         latch_second;
  reg         first_valid;
  reg         second_valid;
  reg  [7:0]  released;
  reg  [8:0]  ones;
  reg         step_up;
  reg         step_down;
  reg  [9:0]  code;

  // ring and its row ends
  grrng_ro_x1 ring (.EN(running), .Y(ring_out));
  (* keep *) grtap_dh tap_left ();
  (* keep *) grtap_dh tap_right ();

  // latch and its row ends
  grrng_mlatch_x1 latch (.RESET(precharge), .TRIM(code), .Q(latch_out));
  (* keep *) grtap_dh tap_latch_left ();
  (* keep *) grtap_dh tap_latch_right ();

  // PUF bits, 8 rows of 4 with a tap at each end of a row. Z drives only while RE is high, so
  // every bit net carries a kit bus holder that keeps it at a level in between reads.
  genvar i;
  generate
    for (i = 0; i < 32; i = i + 1) begin : puf
      (* keep *) grpuf_sram_x1 sram (.RE(reading), .Z(puf_out[i]));
      (* keep *) sg13g2_sighold holder (.SH(puf_out[i]));
    end
    for (i = 0; i < 8; i = i + 1) begin : puf_row
      (* keep *) grtap_dh tap_left ();
      (* keep *) grtap_dh tap_right ();
    end
  endgenerate

  // enable registers
  always @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      running <= 1'b0;
      latch_running <= 1'b0;
    end else begin
      running <= enable;
      latch_running <= latch_enable;
    end

  // sampler
  always @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      first_sample <= 1'b0;
      second_sample <= 1'b0;
    end else begin
      first_sample <= ring_out;
      second_sample <= first_sample;
    end

  // Release sequencer, one-hot, so that RESET needs no decoding and cannot glitch. A stopped
  // latch stays precharged.
  always @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      precharge <= 1'b1;
      resolve <= 1'b0;
      hold <= 1'b0;
    end else if (!latch_running) begin
      precharge <= 1'b1;
      resolve <= 1'b0;
      hold <= 1'b0;
    end else begin
      precharge <= hold;
      resolve <= precharge;
      hold <= resolve;
    end

  // Q is taken at the edge that ends the resolve cycle, so RESET does not change at that edge
  // and Q has had a whole cycle to settle. The valid flags follow that sample down the flops.
  always @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      latch_first <= 1'b0;
      latch_second <= 1'b0;
      first_valid <= 1'b0;
      second_valid <= 1'b0;
    end else begin
      latch_first <= latch_out;
      latch_second <= latch_first;
      first_valid <= resolve;
      second_valid <= first_valid;
    end

  // source selection
  wire ring_bit = running & second_sample;
  wire latch_bit = latch_running & latch_second;
  wire shift_now = latch_running ? second_valid : running;

  // shift register and count
  always @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      shift <= 16'd0;
      count <= 5'd0;
    end else begin
      if (shift_now)
        shift <= {shift[14:0], ring_bit ^ latch_bit};
      if (read)
        count <= 5'd0;
      else if (shift_now && !count[4])
        count <= count + 5'd1;
    end

  // ones over each window of releases
  wire [8:0] window_ones = ones + {8'd0, latch_second};
  wire       window_end = second_valid && released == WINDOW - 1;

  always @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      released <= 8'd0;
      ones <= 9'd0;
    end else if (second_valid) begin
      released <= released + 8'd1;
      ones <= window_end ? 9'd0 : window_ones;
    end

  // A window ends on the edge that releases the latch, so its step waits for the edge that
  // raises RESET again. TRIM then changes only at the start of a precharge.
  always @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      step_up <= 1'b0;
      step_down <= 1'b0;
      code <= 10'd512;
    end else begin
      if (hold) begin
        if (step_up && code != 10'd1023)
          code <= code + 10'd1;
        if (step_down && code != 10'd0)
          code <= code - 10'd1;
        step_up <= 1'b0;
        step_down <= 1'b0;
      end
      if (window_end) begin
        step_up <= window_ones < WINDOW / 2 - DEAD_BAND;
        step_down <= window_ones > WINDOW / 2 + DEAD_BAND;
      end
    end

  // read enable of every bit, one cycle after identify
  always @(posedge clock or negedge reset_n)
    if (!reset_n)
      reading <= 1'b0;
    else
      reading <= identify;

  // Capture at the edge that ends a cycle with RE high, so that Z has had the whole cycle to
  // settle. Between reads the register holds the last identity.
  always @(posedge clock or negedge reset_n)
    if (!reset_n)
      identity <= 32'd0;
    else if (reading)
      identity <= puf_out;

  assign random = shift;
  assign ready = count[4];
  assign trim_code = code;
  assign identity_bit = identity[identity_select];

endmodule
