# Delay testbench

The bench measures the RX clock path of one lane from the clock pads to its four slicer clocks: the delay line's delay over its 128 codes with the phase trims at mid-code, the phase trims' delay over their 32 codes, the slicer clocks' quadrature and the power of the shared path and of the lane. It runs once per corner under signoff, or by hand:

    python3 benches/delay/run_delay.py --corner ss_hot --dir build/delay/ss_hot

Every figure comes from the schematic, without mismatch.

## Decks

Three decks run one after the other.

| Deck | Holds | Runs |
|---|---|---|
| shared | a 50 ohm source on each clock pad, rx_clock, the spine with seven lumped lanes and the word-clock load, and the lane's rx_lane_clock with its slicer and flop clock loads | 2.1 ns: delay code 0 and trims 16 until 0.9 ns, then code 127 and trims 15, which flips every code and trim line |
| sweep | phase 0 of rx_lane_clock whole (its chain, segment loads, phase trim and clk_phbuf gates, with the slicer and flop loads of sclk0 and the ring clock), the other three phases' chains up to stage 11 with their segment loads, the code decoder, and the spine as in the lane deck | the 128 delay codes, trims at 16 |
| lane | rx_lane_clock with the same loads and the seven lumped lanes on the spine; each spine phase is driven by a copy of clk_cmos's path for that phase (two inverters, the enabled gate and the 96-fin driver) and rx_clock's half of the spine wire (`spine.sp`), from a sine at the divider's rate, with the word-clock flop's load matched by an inverter on every phase | every sixteenth code and code 127 for the slicer clocks' quadrature, then the trim sweep |

The sweep and lane decks leave out the pads, clk_buf and clk_div, on which no sweep figure depends. Their phases have the spacing of the shared run's spine, averaged over its settled periods (from 1.6 ns), and edges from the same driver, wire and load as in the shared deck. A unit test fails when `spine.sp` no longer matches clk_cmos's drivers or rx_clock's wire. The sine source has no corners, which would cut the time step at every edge. The codes are placed by the delay from the divider's output to ph0 in the shared run (spine_delay_ps), which the sine's slower crossing lengthens by about 5 ps.

The sweep deck's cut of dly_line and clk_phbuf is made from the circuit files at every run (`one_phase.py`), so it follows any change to them. The other phases' chains must stay, because the code lines are shared: with those chains held still, sclk0's delay at ss_hot fell by 1.5 ps at code 0 and by about 0.2 ps more with each segment switched in (codes 8 and 16). Their phase trims, last stage pair and clk_phbuf gates load nothing that phase 0 sees. The lane bench's delay deck uses the same cut. Over the codes that both decks hold, the sweep deck's delay must agree with the lane deck's on average within 0.1 ps (sweep_offset_ps), or the bench fails.

Each code is set ahead of a ph0 edge, the counted edge, and held until that edge has passed every load that the next change moves. The three lower code bits switch only the binary loads, the last of them on stage 8, so a change of them waits for the edge to reach n9, and any other change waits for n11, the trim pair's first node. A change of the lower bits alone is set 80 ps ahead of the counted edge, and a change of the upper bits 160 ps ahead, so that the falling edge ahead of the counted one also meets settled segment lines. With both at 80 ps, the first edge after a segment line on the first stage pair turned on read up to 1.5 ps more delay than the next edge of the same code at ss_hot, because the falling edge before it had crossed that pair while the line was still moving, and the largest step read 2.0 ps with a step of -0.76 ps beside it (run by hand at commit be0044f). In the sweep deck this holds 111 codes for two periods and 15 for three at every corner run so far. The run goes on for one period after code 127's counted edge so that it reaches sclk0.

In the lane deck the codes of the quadrature windows are held until the four phases' edges have passed the last segment load (four periods at every corner run so far), with the trims at 16. Then the delay code goes to 64, and a window of code 64 later each phase's trim steps through its 32 codes two periods apart. Each trim is set 140 ps before its phase's counted edge is due at the trim pair, timed from the shared run, so that this edge and the falling edge ahead of it both meet the new trim. At one period a code, the trim pair's slow edges at high codes carried the previous code into the next and gave steps of -1.16 and 2.57 ps at ss_hot (run by hand at commit 84c8cf0).

## Figures

| Figure | Deck | Meaning |
|---|---|---|
| range_ps, step_ps, min_step_ps, mean_step_ps, steps_measured | sweep | delay of sclk0 behind ph0 per delay code: code 127 less code 0, the largest and the smallest step between neighbouring codes, and the number of steps |
| t_clk0_ps | shared, sweep | pad_to_spine_ps plus the sweep deck's delay at code 0 |
| delay_spread_ps | sweep, lane | largest difference between the edges of one code window |
| sweep_offset_ps | sweep, lane | mean of the sweep deck's delay less the lane deck's over the quadrature windows' codes |
| sclk_quad_error_ps | lane | largest error of the four slicer clocks' rising edges from 40 ps spacing, in the quadrature windows |
| ptrim_range_ps, ptrim_step_ps, ptrim_min_step_ps | lane | delay of each slicer clock behind its spine phase per trim code at delay code 64 (ptrim_delay_code): the smallest range (code 31 less code 0) and the largest and smallest step over the four phases |
| i_lane_ma, lane_power_mw | lane | the lane supply's mean current over the quadrature windows, which span codes 0 to 127 |
| clk_div_in_mvppd | shared | peak-to-peak differential swing at clk_buf's output after 1.6 ns |
| quad_error_ps | shared | largest error of the four spine phases' rising edges from 40 ps spacing after 1.6 ns |
| pad_to_spine_ps | shared | delay of ph0 behind the pad crossing that launched it |
| i_shared_ma, i_term_ma | shared | the shared path's mean current without the termination's, and the termination's |
| code_settle_ps, code_margin_ps, trim_settle_ps | shared | the slowest code line's and trim line's settling to 10% of their swing after code 0 and trim 16 change to code 127 and trim 15, and the smallest time left to a code line before the stages it loads |
| window_ps, binary_window_ps, quad_window_ps, spine_delay_ps, cpu_s | shared, all | the spacing of counted edges where the upper code bits change, where only the lower bits change, and in the quadrature windows, the delay from the divider to ph0 that places the codes, and the CPU seconds of the three analyses |

An edge counts for a delay code when it left the spine at least 60 ps after the code changed (140 ps after a change of the upper bits) and reached n9 or n11, as the next change requires, before that change. An edge counts for a trim code when it reached the trim pair at least 125 ps after the trim changed and its phase buffer's input before the next change.

The shared run checks every code line against the stage it loads. A line must settle to 10 percent of its swing before an edge that left the spine 60 ps after the change reaches the traced node at least two stages ahead of the first stage that the line loads (ph0 for the first stage pair), that node's arrival taken at code 0, where it comes earliest. The stages are read from dly_line's load devices. code_margin_ps is the smallest time left over all lines. Every trim line of phase 0 must settle within 30 ps, so that a trim edge meets a settled trim one stage ahead of the trim pair.

A failed or aborted ngspice run, a missing or garbled table or log, lines that settle slower than that, a code or trim code without a counted edge, a quadrature window without the four slicer clocks, a code left out, or a sweep deck whose delay is off the lane deck's makes the bench exit non-zero.

The sweep deck reads the first counted edge of every code. delay_spread_ps, the largest difference between the counted edges of one window, stays below 0.08 ps at every corner.

The project's rows hold range_ps at least 65, step_ps at most 2.2 at ss_hot, sclk_quad_error_ps at most 2, ptrim_range_ps at least 30 at ss_hot and ptrim_step_ps at most 2. The specification's rows hold range_ps at least 40 and step_ps at most 2.5 at every corner.

## Results

Schematic, runs by hand at each corner (`run_delay.py --corner X`) at commit 4346d73, on the delay line with its junction-loaded drivers, the RX clock path with the spine's wire and 96-fin spine drivers, and this version of the bench. Every row is met at every corner.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| range_ps | 71.53 | 75.30 | 71.81 | 71.26 |
| step_ps | 0.652 | 0.782 | 0.693 | 0.628 |
| min_step_ps | 0.427 | 0.178 | 0.366 | 0.498 |
| ptrim_range_ps | 31.07 | 35.84 | 35.08 | 26.18 |
| ptrim_step_ps | 1.295 | 1.821 | 1.667 | 1.010 |
| ptrim_min_step_ps | 0.295 | 0.250 | 0.073 | 0.563 |
| sclk_quad_error_ps | 0.131 | 0.179 | 0.136 | 0.113 |
| quad_error_ps | 0.009 | 0.038 | 0.007 | 0.001 |
| t_clk0_ps | 254.5 | 336.7 | 304.3 | 201.5 |
| delay_spread_ps | 0.040 | 0.049 | 0.009 | 0.073 |
| sweep_offset_ps | -0.007 | 0.003 | 0.002 | 0.002 |
| clk_div_in_mvppd | 519.5 | 419.9 | 461.2 | 561.7 |
| lane_power_mw | 0.792 | 0.648 | 0.633 | 1.008 |
| i_shared_ma | 3.116 | 2.728 | 3.085 | 3.729 |
| code_settle_ps, code_margin_ps, trim_settle_ps | 39.7, 30.7, 16.3 | 53.5, 20.1, 21.5 | 47.6, 24.4, 20.0 | 33.0, 35.0, 12.0 |
| spine_delay_ps | 45.6 | 58.0 | 50.5 | 37.0 |
| window_ps, binary_window_ps, quad_window_ps | 480, 320, 640 | 480, 320, 640 | 480, 320, 640 | 480, 320, 480 |
| CPU seconds, shared, sweep and lane deck | 28, 200, 142 | 29, 194, 129 | 37, 204, 114 | 24, 185, 153 |
| Newton iterations, shared, sweep and lane deck | 5,121, 88,782, 36,974 | 4,862, 83,662, 35,488 | 5,084, 87,427, 36,741 | 5,163, 89,636, 35,124 |
| transistor-iterations | 7.66e7 | 7.27e7 | 7.57e7 | 7.57e7 |

The phase trims' figures are the worst of the four phases, whose trims are the same circuit and differ only in their place on the spine. Their ranges differ by at most 0.06 ps. The shared deck holds 915 transistors, the sweep deck 496 and the lane deck 754. The sweep deck simulates 43.8 to 44.0 ns and the lane deck 16.1 to 17.4 ns, both at a 2 ps largest step. The CPU seconds were measured beside up to six other simulations on an 8-core machine.

Against the bench before junction loads (6.5e7 to 6.9e7 transistor-iterations a corner) the cost rose by about 11%. The sweep holds the 15 codes whose next change moves the upper bits for three periods and the other 111 for two (43.9 ns against 41.7 ns), the quadrature windows take four periods instead of three, and each trim code two periods instead of one (about 5 ns more of the lane deck). Holding every code of the sweep until its edge had passed the last segment load would have put every window on three periods, because an edge now takes 266 ps at ss_hot from ph0 to the trim pair, and would have raised the sweep's cost by half. The project's goal of 3 CPU minutes a corner is not met. A larger time step stops at ff_cold with a singular matrix, and a 2.5 ps step moved every delay per code by 0.23 to 0.37 ps (design failures, Singular matrices at a larger time step).

A further cut was not made: the trim sweep could run on the sweep deck for phase 0 alone, about 7% less, but the ptrim rows read the worst of the four phases.
