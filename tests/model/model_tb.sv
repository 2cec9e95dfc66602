// Model with the sequencer, DC inputs from a list, codes checked against the ideal converter

`timescale 1ns / 1ps

module model_tb #(
    parameter string PARAM_FILE = "tests/cases/model_ideal.params",
    parameter string INPUTS = "tests/cases/dc_inputs.csv",
    parameter real   PERIOD = 500.0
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
  cyclic_adc_model #(.PARAMS(PARAM_FILE)) analog (
      .clk, .vin, .a_samp1, .a_samp2, .a_hold1, .a_insel, .b_samp1, .b_hold2, .zero, .az1, .az2, .pre,
      .a_hi, .a_lo, .b_hi, .b_lo
  );

  always #(PERIOD / 2) clk = ~clk;

  function automatic int ideal_code(input real level);
    real scaled;
    scaled = $floor(512.0 * (level / 0.6 + 1.0));
    if (scaled < 0.0) return 0;
    if (scaled > 1023.0) return 1023;
    return int'(scaled);
  endfunction

  initial begin
    int    file, failures, count;
    string line, speed;
    int    first, second;
    real   level;

    failures = 0;
    count = 0;
    file = $fopen(INPUTS, "r");
    if (file == 0) $fatal(1, "error: no input list %s", INPUTS);
    void'($fgets(line, file));

    #(3 * PERIOD) en = 1'b1;
    while ($fgets(line, file) > 0) begin
      first = -1;
      second = -1;
      for (int index = 0; index < line.len(); index++)
        if (line.substr(index, index) == ",") begin
          if (first < 0) first = index;
          else second = index;
        end
      if (first < 1 || second < 0) $fatal(1, "error: garbled input line %s", line);
      speed = line.substr(0, first - 1);
      if ($sscanf(line.substr(second + 1, line.len() - 1), "%f", level) != 1)
        $fatal(1, "error: garbled input line %s", line);
      if (speed != "fast") continue;
      vin = level;
      @(posedge valid);
      count++;
      $display("vin %9.6f code %4d ideal %4d", level, code, ideal_code(level));
      if (code != ideal_code(level)) failures++;
    end
    $display("conversions = %0d", count);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
