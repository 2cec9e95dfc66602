clock_phases: phase edges at 2 MHz, supply current, EN on and off

.param ten = 100n
.param toff = 2.05u

vdd vdd 0 {vdd}
vddd vddd 0 {vdd}
vhalf half 0 {vdd / 2}

* clock through 1 kOhm with 1 ns edges, and EN as a logic level
vclk clksrc 0 pulse(0 {vdd} 0 1n 1n 249n 500n)
rclk clksrc clk 1k
ven en 0 pwl(0 0 {ten} 0 {ten + 0.5n} {vdd} {toff} {vdd} {toff + 0.5n} 0)

xdut clk en p1 p1e p2 p2e gap vddd 0 clock_phases

* GAP drives one gate input in the OTA and its wire
xlg_1 gap 0 0 vdd vdd ncg_1 sky130_fd_sc_hd__inv_1
cwg gap 0 20f

* each output drives 12 cell inputs and 30 fF of wire
xl1_1 p1 0 0 vdd vdd nc1_1 sky130_fd_sc_hd__inv_1
xl1_2 p1 0 0 vdd vdd nc1_2 sky130_fd_sc_hd__inv_1
xl1_3 p1 0 0 vdd vdd nc1_3 sky130_fd_sc_hd__inv_1
xl1_4 p1 0 0 vdd vdd nc1_4 sky130_fd_sc_hd__inv_1
xl1_5 p1 0 0 vdd vdd nc1_5 sky130_fd_sc_hd__inv_1
xl1_6 p1 0 0 vdd vdd nc1_6 sky130_fd_sc_hd__inv_1
xl1_7 p1 0 0 vdd vdd nc1_7 sky130_fd_sc_hd__inv_1
xl1_8 p1 0 0 vdd vdd nc1_8 sky130_fd_sc_hd__inv_1
xl1_9 p1 0 0 vdd vdd nc1_9 sky130_fd_sc_hd__inv_1
xl1_10 p1 0 0 vdd vdd nc1_10 sky130_fd_sc_hd__inv_1
xl1_11 p1 0 0 vdd vdd nc1_11 sky130_fd_sc_hd__inv_1
xl1_12 p1 0 0 vdd vdd nc1_12 sky130_fd_sc_hd__inv_1
cw1 p1 0 30f
xl1e_1 p1e 0 0 vdd vdd nc1e_1 sky130_fd_sc_hd__inv_1
xl1e_2 p1e 0 0 vdd vdd nc1e_2 sky130_fd_sc_hd__inv_1
xl1e_3 p1e 0 0 vdd vdd nc1e_3 sky130_fd_sc_hd__inv_1
xl1e_4 p1e 0 0 vdd vdd nc1e_4 sky130_fd_sc_hd__inv_1
xl1e_5 p1e 0 0 vdd vdd nc1e_5 sky130_fd_sc_hd__inv_1
xl1e_6 p1e 0 0 vdd vdd nc1e_6 sky130_fd_sc_hd__inv_1
xl1e_7 p1e 0 0 vdd vdd nc1e_7 sky130_fd_sc_hd__inv_1
xl1e_8 p1e 0 0 vdd vdd nc1e_8 sky130_fd_sc_hd__inv_1
xl1e_9 p1e 0 0 vdd vdd nc1e_9 sky130_fd_sc_hd__inv_1
xl1e_10 p1e 0 0 vdd vdd nc1e_10 sky130_fd_sc_hd__inv_1
xl1e_11 p1e 0 0 vdd vdd nc1e_11 sky130_fd_sc_hd__inv_1
xl1e_12 p1e 0 0 vdd vdd nc1e_12 sky130_fd_sc_hd__inv_1
cw1e p1e 0 30f
xl2_1 p2 0 0 vdd vdd nc2_1 sky130_fd_sc_hd__inv_1
xl2_2 p2 0 0 vdd vdd nc2_2 sky130_fd_sc_hd__inv_1
xl2_3 p2 0 0 vdd vdd nc2_3 sky130_fd_sc_hd__inv_1
xl2_4 p2 0 0 vdd vdd nc2_4 sky130_fd_sc_hd__inv_1
xl2_5 p2 0 0 vdd vdd nc2_5 sky130_fd_sc_hd__inv_1
xl2_6 p2 0 0 vdd vdd nc2_6 sky130_fd_sc_hd__inv_1
xl2_7 p2 0 0 vdd vdd nc2_7 sky130_fd_sc_hd__inv_1
xl2_8 p2 0 0 vdd vdd nc2_8 sky130_fd_sc_hd__inv_1
xl2_9 p2 0 0 vdd vdd nc2_9 sky130_fd_sc_hd__inv_1
xl2_10 p2 0 0 vdd vdd nc2_10 sky130_fd_sc_hd__inv_1
xl2_11 p2 0 0 vdd vdd nc2_11 sky130_fd_sc_hd__inv_1
xl2_12 p2 0 0 vdd vdd nc2_12 sky130_fd_sc_hd__inv_1
cw2 p2 0 30f
xl2e_1 p2e 0 0 vdd vdd nc2e_1 sky130_fd_sc_hd__inv_1
xl2e_2 p2e 0 0 vdd vdd nc2e_2 sky130_fd_sc_hd__inv_1
xl2e_3 p2e 0 0 vdd vdd nc2e_3 sky130_fd_sc_hd__inv_1
xl2e_4 p2e 0 0 vdd vdd nc2e_4 sky130_fd_sc_hd__inv_1
xl2e_5 p2e 0 0 vdd vdd nc2e_5 sky130_fd_sc_hd__inv_1
xl2e_6 p2e 0 0 vdd vdd nc2e_6 sky130_fd_sc_hd__inv_1
xl2e_7 p2e 0 0 vdd vdd nc2e_7 sky130_fd_sc_hd__inv_1
xl2e_8 p2e 0 0 vdd vdd nc2e_8 sky130_fd_sc_hd__inv_1
xl2e_9 p2e 0 0 vdd vdd nc2e_9 sky130_fd_sc_hd__inv_1
xl2e_10 p2e 0 0 vdd vdd nc2e_10 sky130_fd_sc_hd__inv_1
xl2e_11 p2e 0 0 vdd vdd nc2e_11 sky130_fd_sc_hd__inv_1
xl2e_12 p2e 0 0 vdd vdd nc2e_12 sky130_fd_sc_hd__inv_1
cw2e p2e 0 30f

.control
set num_threads=1
save clk en half p1 p1e p2 p2e gap vddd#branch

* steady state, CLK falls at 1.75 us and rises at 2 us
tran 20p 2.1u 0 0.1n
rusage trantime tranpoints

meas tran tclk_f when v(clk)=v(half) fall=1 from=1.7u
meas tran tclk_r when v(clk)=v(half) rise=1 from=1.9u
meas tran e1_f when v(p1e)=v(half) fall=1 from=1.7u
meas tran l1_f when v(p1)=v(half) fall=1 from=1.7u
meas tran l2_r when v(p2)=v(half) rise=1 from=1.7u
meas tran e2_r when v(p2e)=v(half) rise=1 from=1.7u
meas tran e2_f when v(p2e)=v(half) fall=1 from=1.9u
meas tran l2_f when v(p2)=v(half) fall=1 from=1.9u
meas tran l1_r when v(p1)=v(half) rise=1 from=1.9u
meas tran e1_r when v(p1e)=v(half) rise=1 from=1.9u

let t_early_ns = 1e9 * max(e1_f - tclk_f, e2_f - tclk_r)
let t_early_min_ns = 1e9 * min(e1_f - tclk_f, e2_f - tclk_r)
let t_gap_ns = 1e9 * min(l1_f - e1_f, l2_f - e2_f)
let t_nonoverlap_ns = 1e9 * min(min(l2_r, e2_r) - l1_f, min(l1_r, e1_r) - l2_f)
let t_rise_ns = 1e9 * max(max(l2_r, e2_r) - tclk_f, max(l1_r, e1_r) - tclk_r)
let t_rise_skew_ns = 1e9 * max(abs(l2_r - e2_r), abs(l1_r - e1_r))
print t_early_ns t_early_min_ns t_gap_ns t_nonoverlap_ns t_rise_ns t_rise_skew_ns
let t_rise_min_ns = 1e9 * min(min(l2_r, e2_r) - tclk_f, min(l1_r, e1_r) - tclk_r)
print t_rise_min_ns

* the summing-node tie must be open before either phase rises
meas tran g1_r when v(gap)=v(half) rise=1 from=1.7u
meas tran g1_f when v(gap)=v(half) fall=1 from=1.7u
meas tran g2_r when v(gap)=v(half) rise=1 from=1.9u
meas tran g2_f when v(gap)=v(half) fall=1 from=1.9u
let t_tie_margin_ns = 1e9 * min(min(l2_r, e2_r) - g1_f, min(l1_r, e1_r) - g2_f)
let t_tie_ns = 1e9 * min(g1_f - g1_r, g2_f - g2_r)
print t_tie_margin_ns t_tie_ns

* output edges, 10 to 90 percent
let low = 0.2 * v(half)[0]
let high = 1.8 * v(half)[0]
set low = "$&low"
set high = "$&high"
meas tran sr1 trig v(p1) val=$low rise=1 from=1.9u targ v(p1) val=$high rise=1 from=1.9u
meas tran sf1 trig v(p1) val=$high fall=1 from=1.7u targ v(p1) val=$low fall=1 from=1.7u
meas tran sr2e trig v(p2e) val=$low rise=1 from=1.7u targ v(p2e) val=$high rise=1 from=1.7u
meas tran sf2e trig v(p2e) val=$high fall=1 from=1.9u targ v(p2e) val=$low fall=1 from=1.9u
let t_edge_ns = 1e9 * max(max(sr1, sf1), max(sr2e, sf2e))
print t_edge_ns

* supply current over two periods, EN high
meas tran idd avg vddd#branch from=1u to=2u
let supply_ua = -1e6 * idd

* EN low forces every phase low
meas tran en_f when v(en)=v(half) fall=1
meas tran off1 when v(p1)=v(half) fall=1 from=2.04u
meas tran hi_after max v(p1) from=2.06u to=2.1u
meas tran hi_after_e max v(p1e) from=2.06u to=2.1u
meas tran hi_after_2 max v(p2) from=2.06u to=2.1u
meas tran hi_after_2e max v(p2e) from=2.06u to=2.1u
let t_off_ns = 1e9 * (off1 - en_f)
let off_level_v = max(max(hi_after, hi_after_e), max(hi_after_2, hi_after_2e))
print supply_ua t_off_ns off_level_v

* EN rising near either CLK edge or mid-phase must give full phases only
* Here a looser truncation error and a 2 ns step are enough, since only pulse widths are read.
option trtol=1
set min_width = 1
set glitch = 0
foreach t 500.5n 500.8n 620n 750.5n 750.8n
  alterparam ten = $t
  reset
  tran 20p 1.8u 0 2n
  foreach out p1 p1e p2 p2e
    meas tran first when v($out)=v(half) rise=1 from=$t
    set first = "$&first"
    meas tran last when v($out)=v(half) fall=1 from=$first
    let before = first - 1n
    set before = "$&before"
    meas tran early_level max v($out) from=$t to=$before
    let width = min($min_width, last - first)
    set min_width = "$&width"
    let level = max($glitch, early_level)
    set glitch = "$&level"
  end
end
let min_pulse_ns = 1e9 * $min_width
let glitch_v = $glitch
print min_pulse_ns glitch_v
rusage totalcputime
.endc

.end
