// Model with the sequencer, converting a list of inputs (one differential level in volts a line) into lines of
// code and input estimate (volts)

`timescale 1ns / 1ps

module model_bench #(
    parameter PARAMS = "model.params",
    parameter INPUTS = "inputs.txt",
    parameter CODES  = "codes.txt",
    parameter real PERIOD = 500.0
);

  logic       clk = 1'b0;
  logic       en = 1'b0;
  logic       rdy = 1'b1;
  real        vin = 0.0;
  logic       a_hi, a_lo, b_hi, b_lo;
  logic [9:0] code;
  logic       valid;
  logic a_samp1, a_samp2, a_hold1, a_hold2, a_rst1, a_rst2, a_insel;
  logic b_samp1, b_samp2, b_hold1, b_hold2, b_rst1, b_rst2;
  logic zero, az1, az2, cmi, pre;

  sequencer control (.*);
  cyclic_adc_model #(.PARAMS(PARAMS)) analog (
      .clk, .vin, .a_samp1, .a_samp2, .a_hold1, .a_insel, .b_samp1, .b_hold2, .zero, .az1, .az2, .pre,
      .a_hi, .a_lo, .b_hi, .b_lo
  );

  always #(PERIOD / 2) clk = ~clk;

  initial begin
    int    source, sink, count, line_number;
    string line;
    real   level;

    source = $fopen(INPUTS, "r");
    if (source == 0) $fatal(1, "error: no input list %s", INPUTS);
    sink = $fopen(CODES, "w");
    if (sink == 0) $fatal(1, "error: cannot write %s", CODES);

    // Each input is applied as the previous VALID rises, two periods before the next input sample.
    count = 0;
    line_number = 0;
    #(3 * PERIOD) en = 1'b1;
    while ($fgets(line, source) > 0) begin
      line_number++;
      if ($sscanf(line, "%f", level) != 1) $fatal(1, "error: %s line %0d is not a number", INPUTS, line_number);
      vin = level;
      @(posedge valid);
      #(PERIOD / 4);
      count++;
      if (analog.estimates != count) $fatal(1, "error: conversion %0d has no input estimate of its own", count);
      $fdisplay(sink, "%0d %.9e", code, analog.estimate);
    end
    $fclose(sink);
    if (count == 0) $fatal(1, "error: %s holds no input", INPUTS);
    $display("conversions = %0d", count);
    $finish;
  end

endmodule
