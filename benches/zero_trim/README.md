# Zero-mode trim testbench

The logic trims every slicer with die A in zero mode, while die A's PRBS generators keep running. Whatever the line carries of that data reaches the slicers during the trim, and the trim loop takes it into the slicer's threshold. This testbench drives one tx_line in zero mode with the lane's PRBS7 on its copies, at the post-cursor codes that the lane runs with at the corner, through chan_lane into rx_term, and runs the logic's trim rule on the differential input at rx_term's pads.

The deck is the driver testbench's (phases from pulse sources through two kit inverters, PWL copies behind 200 ohm, static inputs behind 1 kohm, vref 0.42 V behind 1 kohm) with zero and tx_en high, the channel in place of the far-end loads, and ideal supplies. Both neighbours are quiet, held at their launch common mode (vdd - 0.32 V) through 50 ohm per side into rx_term at their far ends, as every lane is in zero mode during the trim. The run covers 64 warm-up symbols and then one whole PRBS7 period of 127 symbols, so the last period is the input in steady state for any later symbol.

| Corner | Post-1, post-2 |
|---|---|
| tt | 8, 1 |
| ss_hot | 10, 1 |
| ss_cold | 7, 2 |
| ff_cold | 6, 2 |

These are the codes that the lane bench chose from its pulse response in the CI run on a clean clone of commit 6fd8750, which TAPS holds during the trim. In the CI run on a clean clone of commit 64870b4 the lane bench chose 9, 1 at ss_hot and 7, 1 at ss_cold. Zero mode carries no copy of the data now, so the figure does not depend on the codes. Any other corner needs `--taps POST1 POST2`.

The trim rule is the logic's (Logic, section Training): a measurement takes 8 symbols of the slicer's phase in each of 4 counted words, its decision is above when more than 16 of the 32 samples lie above the threshold, and the loop starts at code 0, steps one code per measurement away from the first decision and stops at the first toggle, or fails at +31 or -32. The threshold is the raw offset plus 3 mV times the code. The rule runs at every instant of the UI in steps of 1 ps, because the slicer clocks' place during the trim depends on the delay code and the clock path, for every raw offset from -90 to +90 mV in steps of 1 mV (the trim range less one code). Each loop draws its measurements' start symbols at random (8 sequences per raw offset, seed 1), because a step of the loop takes about 18 reference clocks and that count varies with the crossings. The offset after trim is the largest distance of a final threshold from 0 V. A loop that fails leaves the lane untrained, so it counts as the end of the trim range (96 mV).

```
python3 benches/zero_trim/zero_trim.py --corner ss_hot --dir build/zero_trim/ss_hot
```

| Figure | Meaning |
|---|---|
| offset_after_trim_mv | largest offset after trim over every instant, raw offset and sequence, failed loops at 96 mV |
| offset_finished_loops_mv | the same over the loops that did not fail |
| failed_loops | loops that reached the end of the range, of 57,920 |
| input_pp_mv, input_pp_least_mv | peak-to-peak of the input over the period at the worst and at the quietest instant |
| input_mean_mv | mean input over the period and the UI |
| worst_instant_ps, worst_raw_mv | where the largest offset was found |

Signoff reads them as zero_trim.NAME, and the row zero_mode_trim_offset of signoff/lane.toml holds offset_after_trim_mv to the specification's 8 mV. The trim rule and the input's sampling have their own tests, run from this folder with `python3 -m unittest test_trim_rule`.

## Runs

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| offset_after_trim_mv | 3.00 | 3.00 | 3.00 | 3.00 |
| failed_loops | 0 | 0 | 0 | 0 |
| input_pp_mv | 0.08 | 0.08 | 0.06 | 0.09 |
| CPU seconds | 227 | 200 | 194 | 210 |

Runs by hand of commit 2bf2597 (schematic), one ngspice thread each with up to eight runs sharing the machine. The offset is one trim step at every corner, as on an input of exactly 0 V, and the CI run on a clean clone of commit 64870b4 gave the same figures.

With tx_gate's zero devices in parallel with its data devices (commit e7b33d5) the same testbench gave an input of 108.6, 142.6, 118.2 and 91.8 mVpp at tt, ss_hot, ss_cold and ff_cold. 49, 49, 67 and 2 loops failed near the ends of the raw range, and the loops that finished left up to 15.0, 13.0, 14.0 and 14.0 mV (design failures, Zero mode carried a copy of the data).
