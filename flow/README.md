# Sequencer flow

The sequencer (rtl/sequencer.sv) goes through the stock OpenROAD flow of the kit (ORFS in `$FLOW_HOME`, platform
sky130hd) from synthesis to a routed, filled and extracted block on sky130_fd_sc_hd. The flow repairs and times
two library corners, slow (ss, 1.60 V, 100 C) and fast (ff, 1.95 V, -40 C), with a 5% early and late derate on
cells and nets. `flow/run_flow.py` runs it into its own folder, adds a power run at the typical library, and prints
the figures that the five flow rows of signoff/adc.toml read:

    make flow                                                         # into build/flow
    signoff sim signoff/adc.toml flow --out build/signoff/flow-sim    # the bench, with its rows

The script stops with an error, and prints no figure, when a step fails or a report is missing or unreadable.

## Constraints

The clock is CLK at 2 MHz (500 ns), the faster of the two speeds. Every phase control of the arrays, the OTA and
the thresholds qualifies the switches of one phase, and must be settled before that phase rises again. clock_phases
makes P1/P1E and P2/P2E from the same CLK, so the bound is the shortest delay from a CLK edge to the rise of the
phase that follows it (`t_rise_min_ns` of the clock_phases bench). The run `signoff sim signoff/adc.toml clock_phases
--corner ss_hot,ss_cold,ff_cold --out build/signoff/flow-clk` gave:

| Corner | t_rise_min_ns | t_early_min_ns |
|---|---|---|
| ss_hot | 11.089 | 0.860 |
| ss_cold | 12.666 | 0.941 |
| ff_cold | 5.631 | 0.376 |

One SDC serves both library corners, so every control is held to the ff_cold window of 5.631 ns, counted from the
CLK port and including the clock tree. At the slow corner this is half the window that the ss corners give.

| Ports | Launched on | Constraint |
|---|---|---|
| a_samp1, a_hold1, a_rst1, b_samp1, b_hold1, b_rst1, zero, az1 | CLK rise | settled within 5.631 ns of the rise, never before it |
| a_samp2, a_hold2, a_rst2, a_insel, b_samp2, b_hold2, b_rst2, az2, cmi, pre | CLK fall | settled within 5.631 ns of the fall, never before it |
| code[9:0], valid | CLK rise | output delay of 100 ns (20% of the period) |
| a_hi, a_lo | latched after CLK rise, read on the fall | input delay 0.376 to 20 ns after the rise |
| b_hi, b_lo | latched after CLK fall, read on the rise | input delay 0.376 to 20 ns after the fall |
| en, rdy | asynchronous | release reaches every register's reset pin within 250 ns, no hold check |

a_hold2, a_rst1, a_rst2, b_samp2 and b_hold1 are tied low in this design, so they carry no path. Every output drives
60 fF (about a dozen cell inputs of 2.4 fF and 30 fF of wire, the load that the clock_phases bench puts on each
phase), the latch inputs are driven by buf_1 as in cap_array, and CLK has the 1 ns edge of the benches.

EN and RDY have no input delay, so `check_setup` lists them as missing one. The release is bounded to half a period
because the first falling edge that can see the synchroniser's output comes at the earliest half a period after it.
The assertion, from EN or RDY low to the outputs, is not timed. EN low stops the phases inside clock_phases
directly, and RDY falls only with EN, which discharges its timer in the bias block.
The check assumes that the sequencer's CLK pin and clock_phases's CLK pin switch together, as they hang on one net.

## Flow settings

| Setting | Value | Why |
|---|---|---|
| CORNERS | slow fast | the flow repairs both corners |
| HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN | 0.1 ns | |
| CORE_UTILIZATION, PLACE_DENSITY | 30%, 0.55 | |
| BUFFER_PORTS_ARGS | -buffer_cell buf_4 | the default port buffer was clkdlybuf4s15_1, which took 1.2 ns of the window at the slow corner |
| CTS_BUF_LIST | clkbuf_4, clkbuf_8 | clkbuf_16 cells cost a third more clock power for 43 registers |
| padding.tcl | one site each side of conb_1, before every legalisation | conb_1 beside some cells breaks npc.2 |
| corner_report.tcl | after the final report | writes the worst setup and hold slack of each corner (6_corners.rpt) |

The flow's `make lvs` fails as installed on sky130hd and is not run. No KLayout or Magic DRC and no LVS of the
sequencer's GDS are run here either: the violations figure is the detailed router's DRC count plus the antenna nets
that check_antennas finds after routing.

## Power

power.tcl reads the routed block with its extracted parasitics at the typical library (tt, 1.80 V, 25 C). The port
activity comes from eight conversions at 2 MHz of the Icarus testbench's opening run (tests/rtl/sequencer_tb.sv,
dumped by activity.sv from the first phase 10), and OpenSTA propagates it to the internal nets. The switching power
includes the 60 fF loads of the outputs.

## Results

Run `signoff sim signoff/adc.toml flow --out build/signoff/flow-sim` on commit 5337374 took 153 s of CPU, in about
3 minutes on a shared machine:

| Figure | Value |
|---|---|
| setup slack, slow | 2.608 ns |
| hold slack, slow | 0.768 ns |
| setup slack, fast | 4.356 ns |
| hold slack, fast | 0.205 ns |
| violations (routing DRC and antenna) | 0 |
| cell area | 2,494.9 um2 |
| block area | 7,709.7 um2 |
| power at typical, 333 kS/s | 15.42 uW |

The setup slack at both corners is set by a P2 control (a_samp2). At the slow corner it settles 2.92 ns after the
CLK fall, of which 1.00 ns is the clock tree, against the 5.53 ns that the window leaves after 0.1 ns of clock
uncertainty. At the fast corner it settles after 1.17 ns.
