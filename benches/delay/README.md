# Delay testbench

The bench measures the RX clock path of one lane from the clock pads to its four slicer clocks: the delay line's delay over its 128 codes with the phase trims at mid-code, the phase trims' delay over their 32 codes, the slicer clocks' quadrature and the power of the shared path and of the lane. It runs once per corner under signoff, or by hand:

    python3 benches/delay/run_delay.py --corner ss_hot --dir build/delay/ss_hot

Every figure comes from the schematic, without mismatch.

## Decks

Two decks run one after the other.

| Deck | Holds | Runs |
|---|---|---|
| shared | a 50 ohm source on each clock pad, rx_clock, the spine with seven lumped lanes and the word-clock load, and the lane's rx_lane_clock with its slicer and flop clock loads | 2.1 ns: delay code 0 and trims 16 until 0.9 ns, then code 127 and trims 15, which flips every code and trim line |
| lane | rx_lane_clock with the same loads and the seven lumped lanes on the spine; each spine phase is driven by a copy of clk_cmos's path for that phase (two inverters, the enabled gate and the ten-fin driver) from a sine at the divider's rate, with the word-clock flop's load matched by an inverter on every phase | the delay code sweep, then the trim sweep |

The lane deck leaves out the pads, clk_buf and clk_div, on which no sweep figure depends. Its phases have the spacing of the shared run's spine, averaged over its settled periods (from 1.6 ns), and edges from the same driver and load as in the shared deck. The sine source has no corners, which would cut the time step at every edge.

In the delay code sweep each code is set 80 ps before a ph0 edge and held for whole periods (two at every corner so far), until that edge has passed the last segment load. Every sixteenth code and code 127 are held until the four slicer clocks have passed, for their quadrature. The trims stay at 16. Then the delay code goes to 64, and a period of code 64 later each phase's trim steps through its 32 codes one period apart, timed from the shared run so that each phase's edge meets a settled trim at the trim pair.

## Figures

| Figure | Deck | Meaning |
|---|---|---|
| range_ps, step_ps, min_step_ps, mean_step_ps, steps_measured | lane | delay of sclk0 behind ph0 per delay code: code 127 less code 0, the largest and the smallest step between neighbouring codes, and the number of steps |
| t_clk0_ps | both | pad_to_spine_ps plus the lane deck's delay at code 0 |
| delay_spread_ps | lane | largest difference between the edges of one code window |
| sclk_quad_error_ps | lane | largest error of the four slicer clocks' rising edges from 40 ps spacing, in the windows held for it |
| ptrim_range_ps, ptrim_step_ps, ptrim_min_step_ps | lane | delay of each slicer clock behind its spine phase per trim code at delay code 64 (ptrim_delay_code): the smallest range (code 31 less code 0) and the largest and smallest step over the four phases |
| i_lane_ma, lane_power_mw | lane | the lane supply's mean current over the delay code sweep |
| clk_div_in_mvppd | shared | peak-to-peak differential swing at clk_buf's output after 1.6 ns |
| quad_error_ps | shared | largest error of the four spine phases' rising edges from 40 ps spacing after 1.6 ns |
| pad_to_spine_ps | shared | delay of ph0 behind the pad crossing that launched it |
| i_shared_ma, i_term_ma | shared | the shared path's mean current without the termination's, and the termination's |
| code_settle_ps, trim_settle_ps, window_ps, cpu_s | shared, both | settling of the code and trim lines to 10% of their swing, the sweep's window, and the CPU seconds of both analyses |

An edge counts for a delay code when it left the spine at least 60 ps after the code changed and reached the trim pair's first node before the next change. An edge counts for a trim code when it reached the trim pair at least 45 ps after the trim changed and its phase buffer's input before the next change. A failed or aborted ngspice run, a missing or garbled table or log, lines that settle slower than that, a code or trim code without a counted edge, a code window without the four slicer clocks, or a code left out makes the bench exit non-zero.

The project's rows hold range_ps at least 65, step_ps at most 2.2 at ss_hot, sclk_quad_error_ps at most 2, ptrim_range_ps at least 30 at ss_hot and ptrim_step_ps at most 2. The specification's rows hold range_ps at least 40 and step_ps at most 2.5 at every corner.

## Results

Schematic, runs by hand at each corner at commit bb208bc (`run_delay.py --corner X`).

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| range_ps | 72.13 | 77.54 | 72.77 | 71.62 |
| step_ps | 0.733 | 0.766 | 0.682 | 0.730 |
| min_step_ps | 0.434 | 0.325 | 0.410 | 0.484 |
| ptrim_range_ps | 32.50 | 39.69 | 36.92 | 27.91 |
| ptrim_step_ps | 1.229 | 1.587 | 1.431 | 1.244 |
| ptrim_min_step_ps | 0.608 | 0.680 | 0.475 | 0.595 |
| sclk_quad_error_ps | 0.256 | 0.346 | 0.291 | 0.238 |
| quad_error_ps | 0.013 | 0.041 | 0.007 | 0.007 |
| t_clk0_ps | 193.9 | 254.9 | 234.1 | 156.4 |
| delay_spread_ps | 0.038 | 0.144 | 0.095 | 0.017 |
| clk_div_in_mvppd | 536.8 | 455.2 | 487.1 | 574.5 |
| lane_power_mw | 0.635 | 0.513 | 0.500 | 0.817 |
| i_shared_ma | 1.098 | 0.891 | 1.199 | 1.431 |
| code_settle_ps, trim_settle_ps | 46.4, 13.4 | 56.5, 17.5 | 50.5, 17.5 | 36.3, 13.3 |
| window_ps | 320 | 320 | 320 | 320 |
| CPU seconds, shared and lane deck | 49, 876 | 50, 858 | 68, 990 | 66, 1025 |

The phase trims' figures are the worst of the four phases, whose trims are the same circuit and differ only in their place on the spine. The lane deck holds 754 transistors, 260 of them in the four phase trims, and simulates 48.6 to 49.9 ns at a 2 ps largest time step, about 530 time points a nanosecond and 4.1 Newton iterations a time point; the 128 delay code windows take 41 ns of it. The bench takes 15 to 18 CPU minutes a corner, against the project's goal of 3.
