// Sequencer in the loop model: a ramp over every code and the EN, RDY, CLK and speed cases, checked against the
// ideal converter

`timescale 1ns / 1ps

module sequencer_bench #(
    parameter PARAM_FILE = "tests/cases/model_ideal.params"
);

  localparam real VREF = 0.6;
  localparam real LSB = VREF / 512.0;
  localparam real FAST_HALF_PERIOD = 250.0;
  localparam real SLOW_HALF_PERIOD = 2000.0;
  localparam int  RAMP_STEPS = 2048;
  localparam int  MAX_EDGES = 32000;

  logic clk = 1'b0;
  logic clock_on = 1'b1;
  real  half_period = FAST_HALF_PERIOD;
  logic en, rdy;
  real  vin = 0.0;
  logic a_hi, a_lo, b_hi, b_lo;
  logic [9:0] code;
  logic valid, a_samp1, a_samp2, a_hold1, a_hold2, a_rst1, a_rst2, a_insel;
  logic b_samp1, b_samp2, b_hold1, b_hold2, b_rst1, b_rst2, zero, az1, az2, cmi, pre;
  logic p1, p2;

  sequencer control (.*);
  cyclic_adc_model #(.PARAMS(PARAM_FILE)) analog (
      .clk, .vin, .a_samp1, .a_samp2, .a_hold1, .a_insel, .b_samp1, .b_hold2, .zero, .az1, .az2, .pre,
      .a_hi, .a_lo, .b_hi, .b_lo
  );

  wire run_enable = en && rdy;
  wire [28:0] outputs = {code, valid, a_samp1, a_samp2, a_hold1, a_hold2, a_rst1, a_rst2, a_insel, b_samp1,
                         b_samp2, b_hold1, b_hold2, b_rst1, b_rst2, zero, az1, az2, cmi, pre};
  wire [5:0] p1_controls = {a_samp1, a_hold1, b_samp1, b_rst1, zero, az1};
  wire [5:0] p2_controls = {a_samp2, a_insel, b_hold2, b_rst2, az2, cmi};
  wire [4:0] idle_controls = {a_hold2, a_rst1, a_rst2, b_samp2, b_hold1};

  int failures = 0;
  int conversions = 0;
  int samples = 0;
  int codes_checked = 0;
  int broken = 0;
  int edges = 0;

  // Phase of the conversion as the testbench counts it, -1 before the first phase 10
  int      phase = -1;
  logic    first_conversion = 1'b0;
  logic    awaiting_start = 1'b0;
  int      edges_since_release = 0;
  realtime last_edge = 0.0;
  real     sampled[$];
  real     reported_vin;
  logic    valid_due = 1'b0;
  event    phase_started;

  // Clock and phases
  // P1 and P2 follow CLK by 3 ns and stop with EN, as clock_phases does. A stopped clock stops low.
  initial forever begin
    #(half_period);
    if (clk || clock_on) clk = !clk;
  end

  assign #3 p1 = clk && en;
  assign #3 p2 = !clk && en;

  function automatic int ideal_code(input real level);
    real scaled;
    scaled = $floor(512.0 * (level / VREF + 1.0));
    if (scaled < 0.0) return 0;
    if (scaled > 1023.0) return 1023;
    return int'(scaled);
  endfunction

  function automatic real centre(input int which);
    return VREF * ((which + 0.5) / 512.0 - 1.0);
  endfunction

  task automatic fail(input string what);
    failures++;
    $display("FAIL at %0t: %s", $realtime, what);
  endtask

  // Phase count
  always @(clk) begin
    last_edge = $realtime;
    edges++;
    if (edges > MAX_EDGES) begin
      fail($sformatf("still running after %0d CLK edges", MAX_EDGES));
      report();
    end
    if (awaiting_start) begin
      edges_since_release++;
      if (edges_since_release > 3) begin
        fail("no phase 10 within three CLK edges of the release");
        awaiting_start = 1'b0;
      end
    end
    if (phase >= 0) begin
      if (clk && phase == 0) begin
        sampled.push_back(vin);
        samples++;
      end
      phase = phase == 11 ? 0 : (phase == 9 ? 10 : phase + 1);
      if (phase == 0) first_conversion = 1'b0;
      if (phase == 11) begin
        valid_due = sampled.size() > 0;
        if (valid_due) reported_vin = sampled.pop_front();
      end
      if (phase == 1) valid_due = 1'b0;
      ->phase_started;
    end
  end

  // Release and reset
  always @(posedge run_enable) begin
    awaiting_start = 1'b1;
    edges_since_release = 0;
  end

  always @(negedge run_enable) begin
    broken += sampled.size();
    sampled.delete();
    phase = -1;
    valid_due = 1'b0;
    awaiting_start = 1'b0;
    #1;
    if (outputs !== 29'b1) fail($sformatf("reset state %b", outputs));
  end

  // The first phase 10 begins on the falling edge after the rising edge that takes the release
  always @(negedge pre)
    if (run_enable) begin
      if (!awaiting_start) fail("pre fell with no release");
      else if (clk !== 1'b0 || $realtime != last_edge || edges_since_release < 2)
        fail($sformatf("first phase 10 at edge %0d after the release", edges_since_release));
      awaiting_start = 1'b0;
      phase = 10;
      first_conversion = 1'b1;
    end

  always @(posedge pre) if (run_enable) fail("pre rose with EN and RDY high");

  // Controls move only while their phase is low
  always @(p1_controls) if (run_enable && p1) fail($sformatf("P1 control moved in P1 (%b)", p1_controls));
  always @(p2_controls) if (run_enable && p2) fail($sformatf("P2 control moved in P2 (%b)", p2_controls));
  always @(idle_controls) if (idle_controls !== 5'b0) fail($sformatf("unused array mode %b", idle_controls));

  // CODE changes only with VALID or reset
  always @(code)
    if (run_enable && !(phase == 11 && $realtime == last_edge && valid_due))
      fail($sformatf("CODE moved to %0d outside the start of phase 11", code));

  always @(posedge valid) if (!valid_due) fail("VALID with no whole conversion");

  // Controls, VALID and CODE inside each phase
  // P1 controls are checked in odd phases and P2 controls in even ones, and the motion checks above cover the
  // other half period. zero also spans phase 10, except in the first conversion after a release.
  always @(clk) begin
    logic [5:0] want;
    #100;
    if (run_enable && $isunknown(outputs)) fail($sformatf("unknown output %b", outputs));
    if (run_enable && phase < 0) begin
      if (valid !== 1'b0 || pre !== 1'b1) fail($sformatf("outputs %b before the first phase 10", outputs));
    end else if (run_enable) begin
      if (phase % 2 == 1) begin
        want = phase == 11 ? 6'b100101 : (phase == 9 ? 6'b011010 : 6'b011000);
        if (p1_controls !== want) fail($sformatf("phase %0d P1 controls %b, expected %b", phase, p1_controls, want));
      end else begin
        want = phase == 10 || phase == 0 ? {5'b11011, phase == 10 && first_conversion} : 6'b101000;
        if (p2_controls !== want) fail($sformatf("phase %0d P2 controls %b, expected %b", phase, p2_controls, want));
        if (phase == 10 && zero !== !first_conversion) fail("zero not held through phase 10");
      end
      if (pre !== 1'b0) fail($sformatf("pre in phase %0d", phase));
      if (valid !== valid_due) fail($sformatf("VALID %b in phase %0d, expected %b", valid, phase, valid_due));
      if (phase == 11 && valid_due) begin
        codes_checked++;
        if (code !== 10'(ideal_code(reported_vin)))
          fail($sformatf("vin %.7f gave code %0d, expected %0d", reported_vin, code, ideal_code(reported_vin)));
      end
    end
  end

  task automatic report();
    $display("conversions = %0d", conversions);
    $display("samples = %0d", samples);
    $display("broken = %0d", broken);
    $display("codes_checked = %0d", codes_checked);
    $display("failures = %0d", failures);
    $finish;
  endtask

  // One conversion
  // The input is applied in phase 11 and replaced in phase 1 by a level 512 codes away, so a sample taken in
  // any other phase gives a wrong code.
  task automatic convert(input real level);
    do @(phase_started); while (phase != 11);
    #20 vin = level;
    conversions++;
    do @(phase_started); while (phase != 1);
    #20 vin = level > 0.0 ? level - VREF : level + VREF;
  endtask

  task automatic wait_phase(input int which);
    do @(phase_started); while (phase != which);
  endtask

  // Last VALID of the run, or nothing due
  task automatic settle();
    repeat (14) @(posedge clk);
  endtask

  task automatic check_frozen(input string what, input logic [28:0] earlier);
    if (outputs !== earlier) fail($sformatf("outputs moved while %s: %b to %b", what, earlier, outputs));
  endtask

  initial begin
    logic [28:0] snapshot;
    real level;

    $timeformat(-9, 1, " ns", 0);

    // Power-up
    // EN and RDY start unknown and become defined at 1 ns, as the supply rises.
    #1 {en, rdy} = 2'b00;
    #1000 en = 1'b1;
    #400 rdy = 1'b1;

    // Ramp over every code, two points a code
    for (int step = 0; step < RAMP_STEPS; step++) convert(VREF * ((step + 0.5) / 1024.0 - 1.0));
    convert(VREF);
    convert(-VREF);
    convert(VREF - LSB / 4);
    convert(-VREF + LSB / 4);

    // Over-range, each followed by mid-scale or a level just inside a threshold
    convert(0.62);
    convert(LSB / 2);
    convert(0.62);
    convert(VREF / 4 - LSB / 2);
    convert(-0.62);
    convert(-LSB / 2);
    convert(-0.62);
    convert(-VREF / 4 + LSB / 2);

    // EN low for 2 us from phase 7
    convert(centre(768));
    wait_phase(7);
    #100 en = 1'b0;
    #2000 en = 1'b1;
    convert(centre(341));
    convert(centre(597));

    // EN low for 300 ns from phase 4
    convert(centre(128));
    wait_phase(4);
    #50 en = 1'b0;
    #300 en = 1'b1;
    convert(centre(895));
    convert(centre(513));

    // RDY low for 300 ns from phase 8
    convert(centre(725));
    wait_phase(8);
    #50 rdy = 1'b0;
    #300 rdy = 1'b1;
    convert(centre(298));
    convert(centre(510));

    // EN high for 300 ns from power-down gives no VALID and returns to reset
    // The pulse takes one rising edge, so the first synchroniser stage is set and then cleared.
    convert(centre(938));
    settle();
    #100 en = 1'b0;
    #2200 en = 1'b1;
    #300 en = 1'b0;
    #2000 if (outputs !== 29'b1) fail($sformatf("outputs %b after a 300 ns EN pulse", outputs));
    en = 1'b1;
    convert(centre(85));
    convert(centre(682));

    // CLK stopped low for 10 us in phase 5, then restarted with EN high: the conversion goes on
    convert(centre(810));
    wait_phase(5);
    #50 clock_on = 1'b0;
    @(negedge clk);
    #100 snapshot = outputs;
    #10000 check_frozen("CLK was stopped", snapshot);
    clock_on = 1'b1;
    convert(centre(213));

    // CLK stopped in phase 3, EN low and high again while it is stopped, then restarted
    convert(centre(640));
    wait_phase(3);
    #50 clock_on = 1'b0;
    @(negedge clk);
    #5000 en = 1'b0;
    #2000 en = 1'b1;
    #5000 if (outputs !== 29'b1) fail($sformatf("outputs %b with CLK stopped after a reset", outputs));
    clock_on = 1'b1;
    convert(centre(383));
    convert(centre(981));

    // FAST changed while EN is low: 250 kHz, then 2 MHz again
    settle();
    #100 en = 1'b0;
    @(negedge clk);
    half_period = SLOW_HALF_PERIOD;
    #10100 en = 1'b1;
    for (int step = 0; step < 16; step++) begin
      level = VREF * ((64 * step + 17.5) / 1024.0 - 1.0);
      convert(step % 2 == 1 ? -level : level);
    end
    convert(0.62);
    convert(-0.62);
    convert(centre(512));
    settle();
    #100 en = 1'b0;
    @(negedge clk);
    half_period = FAST_HALF_PERIOD;
    #10100 en = 1'b1;
    convert(centre(255));
    convert(centre(767));
    settle();

    // Samples still in flight at the end are not counted
    #200;
    if (codes_checked != samples - broken - sampled.size())
      fail($sformatf("%0d codes checked of %0d whole conversions", codes_checked,
                     samples - broken - sampled.size()));
    if (codes_checked < conversions - broken) fail("fewer codes checked than conversions driven");
    report();
  end

endmodule
