// Sequencer outputs read after power-up with RDY low, after RDY rises and after EN falls in mid-conversion

`timescale 1ns / 1ps

module sequencer_reset #(
    parameter PARAM_FILE = "tests/cases/model_ideal.params"
);

  localparam real HALF_PERIOD = 250.0;
  localparam int  OUTPUT_COUNT = 29;

  logic clk, en, rdy;
  real  vin = 0.1;
  logic a_hi, a_lo, b_hi, b_lo;
  logic model_a_hi, model_a_lo, model_b_hi, model_b_lo;
  logic a_fired = 1'b0, b_fired = 1'b0;
  logic [9:0] code;
  logic valid, a_samp1, a_samp2, a_hold1, a_hold2, a_rst1, a_rst2, a_insel;
  logic b_samp1, b_samp2, b_hold1, b_hold2, b_rst1, b_rst2, zero, az1, az2, cmi, pre;

  sequencer control (.*);
  cyclic_adc_model #(.PARAMS(PARAM_FILE)) analog (
      .clk, .vin, .a_samp1, .a_samp2, .a_hold1, .a_insel, .b_samp1, .b_hold2, .zero, .az1, .az2, .pre,
      .a_hi(model_a_hi), .a_lo(model_a_lo), .b_hi(model_b_hi), .b_lo(model_b_lo)
  );

  wire [OUTPUT_COUNT-1:0] outputs = {code, valid, a_samp1, a_samp2, a_hold1, a_hold2, a_rst1, a_rst2, a_insel,
                                     b_samp1, b_samp2, b_hold1, b_hold2, b_rst1, b_rst2, zero, az1, az2, cmi,
                                     pre};
  string names[OUTPUT_COUNT] = '{"code[9]", "code[8]", "code[7]", "code[6]", "code[5]", "code[4]", "code[3]",
                                 "code[2]", "code[1]", "code[0]", "valid", "a_samp1", "a_samp2", "a_hold1",
                                 "a_hold2", "a_rst1", "a_rst2", "a_insel", "b_samp1", "b_samp2", "b_hold1",
                                 "b_hold2", "b_rst1", "b_rst2", "zero", "az1", "az2", "cmi", "pre"};

  int unknown_outputs = 0;
  int failures = 0;
  int reads = 0;
  int valid_count = 0;

  // Comparator latches
  // They hold no decision until their array first fires after power-up, so the sequencer sees X until then.
  always @(posedge clk) if (a_samp2 === 1'b1 && pre === 1'b0) a_fired <= #5 1'b1;
  always @(negedge clk) if (b_samp1 === 1'b1 && pre === 1'b0) b_fired <= #5 1'b1;
  assign a_hi = a_fired ? model_a_hi : 1'bx;
  assign a_lo = a_fired ? model_a_lo : 1'bx;
  assign b_hi = b_fired ? model_b_hi : 1'bx;
  assign b_lo = b_fired ? model_b_lo : 1'bx;

  always @(posedge valid) valid_count++;

  task automatic fail(input string what);
    failures++;
    $display("FAIL at %0t: %s", $realtime, what);
  endtask

  // Every output bit, once a read
  // Icarus 13 reports every bit of a net as unknown when $isunknown takes it by a computed index, so the
  // outputs are copied to a variable first.
  task automatic read_outputs(input string when, input logic in_reset);
    logic [OUTPUT_COUNT-1:0] value;
    value = outputs;
    reads++;
    for (int index = 0; index < OUTPUT_COUNT; index++)
      if (value[OUTPUT_COUNT-1-index] !== 1'b0 && value[OUTPUT_COUNT-1-index] !== 1'b1) begin
        unknown_outputs++;
        fail($sformatf("%s unknown %s", names[index], when));
      end
    if (in_reset && !$isunknown(value) && value !== 29'b1) fail($sformatf("reset state %b %s", value, when));
  endtask

  task automatic read_at_edges(input int count, input string when, input logic in_reset);
    repeat (count) begin
      @(clk);
      #50 read_outputs(when, in_reset);
    end
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 0);

    // Power-up
    // CLK, EN and RDY are unknown until the supply is up at 1 ns. EN is tied high and RDY waits for the bias.
    #1 {clk, en, rdy} = 3'b010;
    #1 read_outputs("at power-up with EN high and RDY low", 1'b1);
    fork
      forever #(HALF_PERIOD) clk = !clk;
    join_none
    read_at_edges(8, "with EN high and RDY low", 1'b1);

    // RDY rises, two conversions end and EN falls in the third
    #100 rdy = 1'b1;
    #1 read_outputs("just after RDY rose", 1'b0);
    read_at_edges(33, "after RDY rose", 1'b0);
    if (valid_count == 0) fail("no VALID after RDY rose");
    if (pre !== 1'b0) fail("not converting when EN falls");

    // EN falls in mid-conversion
    #100 en = 1'b0;
    #1 read_outputs("just after EN fell", 1'b1);
    read_at_edges(8, "after EN fell", 1'b1);

    $display("reads = %0d", reads);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
