// Testbench for the grrng_ro_x1 model, judged from its log by tests/test_ro_model.tcl
`timescale 1ns / 1ps
module test_ro_model;
  reg en;
  wire y_default;
  wire y_ss;

  // one ring on the model's default, one on the ss half period
  grrng_ro_x1 dut (.EN(en), .Y(y_default), .VDD(), .VSS());
  grrng_ro_x1 ss (.EN(en), .Y(y_ss), .VDD(), .VSS());
  defparam ss.HALF_PERIOD = 0.696;

  // log, one line per change
  always @(en) $display("EN %b %.3f", en, $realtime);
  always @(y_default) $display("Y dut %b %.3f", y_default, $realtime);
  always @(y_ss) $display("Y ss %b %.3f", y_ss, $realtime);

  // The first assignment waits for #0, so the log blocks above are armed before EN leaves x.
  // The runner keeps its own copy of these times, so change both. No edge of either ring may
  // land on an EN change, because the order within that time step is not defined.
  initial begin
    #0 en = 1'b0;
    #5 en = 1'b1;
    #10 en = 1'b0;

    // short low pulse
    #5 en = 1'b1;
    #2.3 en = 1'b0;
    #0.2 en = 1'b1;
    #5 en = 1'b0;

    // unknown enable
    #2.5 en = 1'bx;
    #2 en = 1'bz;
    #2 en = 1'b0;
    #1 en = 1'b1;
    #1 en = 1'bx;
    #2 en = 1'b1;
    #1.5 en = 1'b0;

    #2.5 $finish;
  end
endmodule
