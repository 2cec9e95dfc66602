// Port activity of a running converter, for the power report

`timescale 1ns / 1ps

module sequencer_activity;

  localparam real CONVERSION_NS = 3000.0;
  localparam int CONVERSIONS = 8;

  // Dump from the first phase 10 of the testbench's opening run of conversions
  initial begin
    $dumpfile("sequencer_activity.vcd");
    wait (sequencer_tb.dut.pre === 1'b0);
    $dumpvars(1, sequencer_tb.dut);
    #(CONVERSIONS * CONVERSION_NS);
    $dumpflush;
    $finish;
  end

endmodule
