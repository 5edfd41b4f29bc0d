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

The lane deck leaves out the pads, clk_buf and clk_div, whose state no sweep figure depends on, so the sweep costs about half as much a nanosecond. Its phases have the spacing of the shared run's spine, averaged over its settled periods (from 1.6 ns), and edges from the same driver and load as in the shared deck. The sine source has no corners, which would cut the time step at every edge.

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
