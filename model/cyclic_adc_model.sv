// Real-number model of the cyclic ADC's analog loop: the shared OTA, arrays A and B and their five comparators.
// It follows the sequencer's controls at every CLK edge. The array that held during the phase just ended gives
// the residue 2 v - d Vref through its own ratio, DAC and offset errors (A's hold of the input sample has a ratio
// and offset of its own), the OTA's finite gain at that output level and its slew and settling from the previous
// output, and the array that sampled decides on that value with its own thresholds. The decisions go back to the
// sequencer through its comparator pins, so the codes are the sequencer's, and at the final decision the model
// also forms the input estimate from its nine decisions and the residue of phase 9. Every parameter is read from
// a file of "name value" lines; a missing, unknown or garbled line stops the run.

`timescale 1ns / 1ps

module cyclic_adc_model #(
    parameter PARAMS = "model.params"
) (
    input  logic clk,
    input  real  vin,
    input  logic a_samp1,
    input  logic a_samp2,
    input  logic a_hold1,
    input  logic a_insel,
    input  logic b_samp1,
    input  logic b_hold2,
    input  logic zero,
    input  logic az1,
    input  logic az2,
    input  logic pre,
    output logic a_hi,
    output logic a_lo,
    output logic b_hi,
    output logic b_lo
);

  // Parameters
  real vref;
  real ratio_a, ratio_b;
  real dac_a, dac_b;
  real offset_a, offset_b;
  real ratio_in, offset_in;
  real memory;
  real beta;
  real tau, slew, dead_time;
  real th_a_hi, th_a_lo, th_b_hi, th_b_lo, th_b_zero;
  real comparator_delay;

  // open-loop gain against output level, in dB, linear between points
  localparam int MaxLevels = 16;
  real aol_level[MaxLevels];
  real aol_db[MaxLevels];
  int  aol_count;

  // Loop state
  real out;
  real previous_residue;
  real sample_a, sample_b;
  logic input_held;
  int  decision_a, decision_b;
  real last_edge;

  // Decisions of the conversion in progress, for the input estimate
  int  decisions[1:9];
  int  decided;
  real estimate;
  int  estimates;

  task automatic fail(input string what);
    $display("error: model parameters %s: %s", PARAMS, what);
    $fatal(1);
  endtask

  // Parameter file
  localparam int Named = 20;

  task automatic read_params;
    int    file, count, line_number, which;
    string line, name;
    real   value, second;
    bit    seen[Named];
    real   values[Named];
    string names[Named] = '{"vref", "ratio_a", "ratio_b", "dac_a", "dac_b", "offset_a", "offset_b", "memory",
                            "beta", "tau", "slew", "dead_time", "th_a_hi", "th_a_lo", "th_b_hi", "th_b_lo",
                            "th_b_zero", "comparator_delay", "ratio_in", "offset_in"};

    file = $fopen(PARAMS, "r");
    if (file == 0) fail("cannot be opened");
    foreach (seen[index]) seen[index] = 1'b0;
    aol_count   = 0;
    line_number = 0;
    while (!$feof(file)) begin
      line = "";
      void'($fgets(line, file));
      line_number++;
      if (line.len() == 0 || line.substr(0, 0) == "#" || line == "\n") continue;

      if (line.len() > 4 && line.substr(0, 3) == "aol ") begin
        count = $sscanf(line, "aol %f %f", value, second);
        if (count != 2) fail($sformatf("line %0d is not 'aol LEVEL DB'", line_number));
        if (aol_count == MaxLevels) fail("too many aol lines");
        if (aol_count > 0 && value <= aol_level[aol_count-1])
          fail($sformatf("line %0d: aol levels must rise", line_number));
        aol_level[aol_count] = value;
        aol_db[aol_count]    = second;
        aol_count++;
        continue;
      end

      count = $sscanf(line, "%s %f", name, value);
      if (count != 2) fail($sformatf("line %0d is not 'NAME VALUE'", line_number));
      which = -1;
      foreach (names[index])
        if (names[index] == name) which = index;
      if (which < 0) fail($sformatf("line %0d: unknown parameter %s", line_number, name));
      if (seen[which]) fail($sformatf("%s given twice", name));
      seen[which]   = 1'b1;
      values[which] = value;
    end
    $fclose(file);

    foreach (seen[index])
      if (!seen[index]) fail($sformatf("%s is missing", names[index]));
    if (aol_count < 1) fail("no aol line");

    vref             = values[0];
    ratio_a          = values[1];
    ratio_b          = values[2];
    dac_a            = values[3];
    dac_b            = values[4];
    offset_a         = values[5];
    offset_b         = values[6];
    memory           = values[7];
    beta             = values[8];
    tau              = values[9];
    slew             = values[10];
    dead_time        = values[11];
    th_a_hi          = values[12];
    th_a_lo          = values[13];
    th_b_hi          = values[14];
    th_b_lo          = values[15];
    th_b_zero        = values[16];
    comparator_delay = values[17];
    ratio_in         = values[18];
    offset_in        = values[19];
    if (vref <= 0.0 || beta <= 0.0 || tau <= 0.0 || slew <= 0.0) fail("vref, beta, tau and slew must be positive");
  endtask

  // Open-loop gain at an output level
  function automatic real gain_at(input real level);
    real fraction, db;
    int  index;
    if (aol_count == 1 || level <= aol_level[0]) db = aol_db[0];
    else if (level >= aol_level[aol_count-1]) db = aol_db[aol_count-1];
    else begin
      index = 0;
      while (level > aol_level[index+1]) index++;
      fraction = (level - aol_level[index]) / (aol_level[index+1] - aol_level[index]);
      db = aol_db[index] + fraction * (aol_db[index+1] - aol_db[index]);
    end
    return 10.0 ** (db / 20.0);
  endfunction

  // Static residue of a hold
  // The loop gain depends on where the output ends, so the level is found by a few fixed-point steps.
  function automatic real held_residue(input real sample, input int decision, input real ratio, input real dac,
                                       input real offset);
    real ideal, level, loop_gain;
    ideal = ratio * sample - dac * decision * vref + offset + memory * previous_residue;
    level = ideal;
    repeat (4) begin
      loop_gain = gain_at(level) * beta;
      level = ideal * loop_gain / (1.0 + loop_gain);
    end
    return level;
  endfunction

  // Slewing then single-pole settling from the previous output
  function automatic real settled(input real start, input real target, input real available);
    real step, linear, slew_time;
    step = target - start;
    if (available <= 0.0) return start;
    linear = slew * tau;
    if (step > linear || step < -linear) begin
      slew_time = ((step > 0.0 ? step : -step) - linear) / slew;
      if (slew_time >= available) return start + (step > 0.0 ? 1.0 : -1.0) * slew * available;
      step = (step > 0.0 ? linear : -linear);
      return target - step * $exp(-(available - slew_time) / tau);
    end
    return target - step * $exp(-available / tau);
  endfunction

  // Comparators of one array
  task automatic decide(input real level, input real upper, input real lower, output logic hi, output logic lo,
                        output int decision);
    hi = level > upper;
    lo = level > lower;
    decision = hi ? 1 : (lo ? 0 : -1);
  endtask

  initial begin
    read_params();
    out              = 0.0;
    previous_residue = 0.0;
    sample_a         = 0.0;
    sample_b         = 0.0;
    input_held       = 1'b0;
    decision_a       = 0;
    decision_b       = 0;
    last_edge        = 0.0;
    decided          = 0;
    estimate         = 0.0;
    estimates        = 0;
    a_hi = 1'b0;
    a_lo = 1'b0;
    b_hi = 1'b0;
    b_lo = 1'b0;
  end

  // Output at the end of a phase
  task automatic end_phase(input logic holding, input logic nulling, input real sample, input int decision,
                           input real ratio, input real dac, input real offset);
    real available;
    available = ($realtime - last_edge) * 1e-9 - dead_time;
    last_edge = $realtime;
    if (pre) begin
      out = 0.0;
      previous_residue = 0.0;
    end else if (holding) begin
      out = settled(out, held_residue(sample, decision, ratio, dac, offset), available);
      previous_residue = out;
    end else if (nulling) begin
      out = 0.0;
      previous_residue = 0.0;
    end
  endtask

  // Decision record and input estimate
  // A takes the input twice (phases 10 and 0); the second one is d1, so a new input sample restarts the count.
  task automatic record_decision(input logic first, input int decision);
    decided = first ? 1 : decided + 1;
    if (decided <= 9) decisions[decided] = decision;
  endtask

  task automatic input_estimate(input real last_residue);
    real sum;
    if (decided != 9) return;
    sum = 0.0;
    for (int phase = 1; phase <= 9; phase++) sum += decisions[phase] * vref / (2.0 ** phase);
    estimate = sum + last_residue / 512.0;
    estimates++;
  endtask

  // End of a CLK-high phase
  // The controls read here are those of the phase that is ending, since the sequencer's registers change after
  // this block has run.
  always @(negedge clk) begin : high_phase_end
    logic hi, lo;
    end_phase(a_hold1, az1, sample_a, decision_a, input_held ? ratio_in : ratio_a, dac_a,
              input_held ? offset_in : offset_a);

    if (b_samp1 && !pre) begin
      sample_b = out;
      decide(out, zero ? th_b_zero : th_b_hi, th_b_lo, hi, lo, decision_b);
      if (zero) input_estimate(out);
      else record_decision(1'b0, decision_b);

      // the final bit is 1 for a residue exactly on its threshold
      if (zero) hi = out >= th_b_zero;
      b_hi <= #(comparator_delay * 1e9) hi;
      b_lo <= #(comparator_delay * 1e9) lo;
    end
  end

  // End of a CLK-low phase
  always @(posedge clk) begin : low_phase_end
    logic hi, lo;
    end_phase(b_hold2, az2, sample_b, decision_b, ratio_b, dac_b, offset_b);

    if (a_samp2 && !pre) begin
      sample_a = a_insel ? vin : out;
      input_held = a_insel;
      decide(sample_a, th_a_hi, th_a_lo, hi, lo, decision_a);
      record_decision(a_insel, decision_a);
      a_hi <= #(comparator_delay * 1e9) hi;
      a_lo <= #(comparator_delay * 1e9) lo;
    end
  end

endmodule
