# sequencer, FAST = 1 clock

set period 500.0

# shortest CLK edge to P1/P1E or P2/P2E rise, t_rise_min_ns of clock_phases
# Run: signoff sim signoff/adc.toml clock_phases --corner ss_hot,ss_cold,ff_cold --out build/signoff/flow-clk
# gave 11.089 ns at ss_hot, 12.666 ns at ss_cold and 5.631 ns at ff_cold. One SDC serves both library corners,
# so every control is held to the ff_cold window, which is tighter than the slow corners' own.
set phase_rise_ns 5.631

# earliest comparator firing, t_early_min_ns of the same run at ff_cold
set early_edge_ns 0.376

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.1 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_input_transition 1.0 [get_ports clk]

set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# loads and drivers
# Each control drives up to a dozen cell inputs of about 2.4 fF in the arrays and the OTA, plus 30 fF of wire,
# the same load that the clock_phases bench puts on each phase.
set p1_controls [get_ports {a_samp1 a_hold1 a_rst1 b_samp1 b_hold1 b_rst1 zero az1}]
set p2_controls [get_ports {a_samp2 a_hold2 a_rst2 a_insel b_samp2 b_hold2 b_rst2 az2 cmi pre}]
set chip_outputs [get_ports {code[*] valid}]
set_load 0.06 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [get_ports {a_hi a_lo b_hi b_lo}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports {en rdy}]

# phase controls
# P1 controls move on the rising edge and P2 controls on the falling edge. Each must settle, counted from the
# CLK port with the tree, before its phase rises, so the output delay leaves exactly phase_rise_ns of the period.
set_output_delay -clock clk -max [expr {$period - $phase_rise_ns}] $p1_controls
set_output_delay -clock clk -min 0.0 $p1_controls
set_output_delay -clock clk -clock_fall -max [expr {$period - $phase_rise_ns}] $p2_controls
set_output_delay -clock clk -clock_fall -min 0.0 $p2_controls

# CODE and VALID, read by the chip on the next rising edge
set_output_delay -clock clk -max [expr {0.2 * $period}] $chip_outputs
set_output_delay -clock clk -min 0.0 $chip_outputs

# comparator latches
# A's latches fire just after a rising edge and are read on the falling edge, B's the other way round. The
# 20 ns allows for a slow decision at small overdrive.
set_input_delay -clock clk -max 20.0 [get_ports {a_hi a_lo}]
set_input_delay -clock clk -min $early_edge_ns [get_ports {a_hi a_lo}]
set_input_delay -clock clk -clock_fall -max 20.0 [get_ports {b_hi b_lo}]
set_input_delay -clock clk -clock_fall -min $early_edge_ns [get_ports {b_hi b_lo}]

# asynchronous reset
# EN and RDY clear every register at once and are released through the synchroniser, so they carry no clock.
# The release must reach every register within half a period, before the first falling edge that can see the
# synchroniser's output.
set_max_delay [expr {$period / 2}] -ignore_clock_latency -from [get_ports {en rdy}] -to [all_registers -async_pins]
set_false_path -hold -from [get_ports {en rdy}]
