// Test-only model of grrng_mlatch_x1 for the block's entropy testbench, not a library view.
`timescale 1ns / 1ps
module grrng_mlatch_x1 (RESET, TRIM, Q, VDD, VSS);
  input        RESET;
  input  [9:0] TRIM;
  output       Q;
  inout        VDD;
  inout        VSS;

  // Plusargs: the code of even share and the logistic width in codes, the seed, and a count
  // mode (+ones=N) in which the first N releases of every 256 give 1 whatever the code.
  real    balance;
  real    width;
  integer seed;
  integer ones;
  integer releases;
  real    share;
  real    draw;
  real    fell;
  real    rose;
  reg     level;

  assign Q = level;

  initial begin
    if (!$value$plusargs("balance=%f", balance))
      balance = 512.0;
    if (!$value$plusargs("width=%f", width))
      width = 2.0;
    if (!$value$plusargs("seed=%d", seed))
      seed = 1;
    if (!$value$plusargs("ones=%d", ones))
      ones = -1;
    releases = 0;
    rose = 0.0;
    level = 1'bx;
  end

  // precharge
  always @(RESET)
    if (RESET === 1'b1) begin
      rose = $realtime;
      #0.1 if (RESET === 1'b1) level = 1'b0;
    end else if (RESET !== 1'b0) begin
      level = 1'bx;
    end

  // release
  always @(negedge RESET)
    if (RESET === 1'b0) begin
      fell = $realtime;
      if ($rtoi((fell - rose) * 1000.0 + 0.5) < 600)
        $display("fault precharge of %0.3f ns before the release at %0.3f ns", fell - rose, fell);
      if (ones >= 0) begin
        draw = 0.0;
        share = (releases % 256) < ones;
      end else begin
        draw = $dist_uniform(seed, 0, 999999) / 1000000.0;
        share = 1.0 / (1.0 + $exp(-($itor(TRIM) - balance) / width));
      end
      releases = releases + 1;
      #0.4 if (RESET === 1'b0)
        level = ^TRIM === 1'bx ? 1'bx : draw < share;
    end

  // TRIM must hold from a release until the next precharge. The check waits 1 ps because the
  // block moves TRIM and raises RESET on the same edge, in either order within the time step.
  always @(TRIM)
    #0.001 if (RESET === 1'b0)
      $display("fault TRIM changed to %0d during a release at %0.3f ns", TRIM, $realtime - 0.001);
endmodule
