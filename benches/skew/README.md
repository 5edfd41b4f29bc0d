# Skew testbench

The testbench runs the forwarded clock from the four bench phases to the four slicer clocks of one lane and reads how far each slicer clock lags its place on a 40 ps grid. The bench phases come through 50 ohm with 10 ps edges and 5 fF, as in the lane deck. Die A holds tx_clkbuf and tx_clock on its supply network, with the gate load of tx_line's twelve window gates on each phase line and one inverter on each flop clock. The clock channel (chan_pair) leads to rx_clock on die B's supply network, whose spine carries one rx_lane_clock with the delay code at 0 and the other seven lanes as one rx_lane_load of seven lanes. Each slicer clock is loaded by three slicers with their threshold networks' load and by rx_retime's local clock buffer, and the ring clock by one gate.

Every block sits under its instance path in the lane deck, so every device carries the lane deck's mismatch for the same seed (tx_clkbuf sits inside a deck-local `xtxcore`). Only the loads that stand in for blocks left out (the window gates, the flop clock inverters, the ring clock gate and the slicers' output gates) draw mismatch of their own. The seven lanes' spine load draws one lane's devices at seven times their fins, so their own mismatch is left out, which moved no lag by more than 0.05 ps at ss_hot (seed 8).

`skew.py` runs the deck once per seed and divider start state, two at a time, and prints every figure as `name = value`. Under signoff it is the command bench `skew` of signoff/lane.toml and works in $SIGNOFF_DIR with $SIGNOFF_HEADER and $SIGNOFF_NETLIST. By hand:

```
python3 benches/skew/skew.py --corner ss_hot --dir build/skew/ss_hot
```

## Runs

| Corner | Seeds | Divider start states |
|---|---|---|
| every corner | the corner's lane_seed | 0 and 1 |
| ss_hot | also 1 to 8 | 0 and 1 |

Each deck starts from an operating point with every storage node held and the divider held in the stated state (benches/common/divider_state.py), and the run fails unless the spine edges show that state. The bench phases start at 10 ps, and the lags are read over the first three slicer clock periods from 0.6 ns after that. The die supplies ring at about 2 GHz after the clocks start and move each period's lags by up to 2 ps, so the three periods span about one ring period. The count of periods is fixed, not the window, because sclk0 sits half a period apart in the two states.

The run of the lane seed in state 0 goes on to measure the phase trim's delay against its code on the same deck. Each phase steps through codes 0, 8, 24 and 31, one code per block of three periods (one to settle, two to measure), so that every block holds all four codes on different phases. The delay of a code is the change of the path delay from the phase's spine input to its slicer clock against code 0, and with the preset code 16 of the lags each phase gives five points. Every slicer clock edge of a phase is paired with the spine edge that puts its delay nearest the delay at the preset code, because the path takes close to a whole slicer period at some corners and the spine's periods alternate by about 3 ps. The table is their mean over the four phases, interpolated between the points. The search then picks, for each seed and state, the code of each phase whose instant comes nearest to the grid fitted to the raw instants, and the residual is what the table leaves. The residual is therefore computed from a table measured on transistors, not from a second run at the chosen codes, and the table is the lane seed's, so the trims' own mismatch at the other seeds is not in it.

## Figures

| Figure | Meaning |
|---|---|
| raw_ps | largest lag of a slicer clock behind the fitted grid, every seed and state |
| state_difference_ps | largest difference of a phase's lag between the two start states, every seed |
| residual_ps | largest lag left after the trim search, every seed and state |
| duty_error_ps, alternation_ps | the forwarded clock at the RX pads at the lane seed: half of high time less low time, and half of the period that starts on a window 0 edge less the one that starts on a window 2 edge |
| duty_sigma_ps, alternation_sigma_ps | their standard deviation over the nine seeds at ss_hot |
| clock_swing_mvppd | smallest differential swing of the forwarded clock at the RX pads |
| trim_range_ps, trim_phase_spread_ps | the table's delay at code 31, and the largest difference of one phase's delay at code 31 from the mean |
| cpu_s | CPU seconds of every run of the corner |

A run fails when ngspice exits non-zero, prints an error or stops before the end of the analysis, when the divider is not in the stated state, or when any measurement cannot be made. The measurement functions have their own tests, run from this folder with `python3 -m unittest`.

## Results

Schematic, runs by hand (`skew.py --corner X --jobs 1`) at commit 4346d73, on the delay line with its junction-loaded code and trim drivers and on the RX clock path with the spine's wire and 96-fin spine drivers. Each run holds 1,486 transistors.

| Figure | ss_hot | tt |
|---|---|---|
| raw_ps | 8.15 | 5.00 |
| state_difference_ps | 4.03 | 0.49 |
| residual_ps | 0.65 | 0.49 |
| trim_range_ps | 36.46 | 31.38 |
| trim_phase_spread_ps | -3.67 | 1.38 |
| duty_error_ps, alternation_ps | 0.86, 0.30 | 0.90, 0.35 |
| duty_sigma_ps, alternation_sigma_ps | 1.89, 0.86 | |
| clock_swing_mvppd | 100.8 | 108.8 |
| runs, Newton iterations | 18, 79,992 | 2, 16,635 |
| cpu_s | 709 | 132 |

The residual meets its row at both corners. The state difference does not: at ss_hot it is 4.03 ps against 1.25, at seed 3, whose forwarded clock alternates its periods by 1.53 ps, and it stays in signoff/pending. The cost is 1.19e8 transistor-iterations at ss_hot and 2.5e7 at tt. The first run of each corner also carries the trim table and takes about 2.5 times the iterations of the others. The CPU seconds were measured beside up to six other simulations on an 8-core machine.

An earlier run at ss_hot with the trim pair driven by four-fin stages (run by hand at commit be0044f) gave a raw skew of 9.70 ps, a state difference of 5.85 ps and a residual of 0.85 ps, and its table read phase 0 at code 31 2.5 ps below code 24, because the trim pair's nodes no longer swung to the rails at high codes.
