# Driver testbench

The testbench drives one tx_line at a single corner and loads each output with 50 ohm to a separate far-end supply, which with the 50 ohm of tx_term gives 100 ohm differential. The four phases come from 50 ohm pulse sources with 10 ps edges, each buffered by two inverters (nf=4, then nf=16), and phb comes from its own complementary source through an equal buffer. Every data copy is a PWL source behind 200 ohm with 20 ps edges. A copy changes 60 ps before its window opens at the phase source, so it is settled about 40 ps before the buffered window opens and is held about 40 ps after the window closes. The reference vref is 0.42 V behind 1 kohm, and the static inputs (zero, tx_en, clk_en, tap codes) are driven behind 1 kohm.

`driver.py` writes one deck for each case into its own folder below the run folder, runs at most two ngspice jobs at once and prints every figure as `name = value`. The run folder must hold the corner's header.spice and .spiceinit:

```
python3 tools/corner_header.py tt build/driver/tt
python3 benches/driver/driver.py build/driver/tt
```

| Case | Pattern | Taps (post-1, post-2) |
|---|---|---|
| levels | runs of eight of each level, then 16 alternating outer symbols, with tx_clock on the same phases | 0, 0 |
| post1_N | runs of nine outer symbols of alternating sign | N, 0 |
| full | as post1_N | 15, 7 |
| zero | as post1_N with zero asserted | 8, 4 |

Each case starts with 36 symbols (1.44 ns) that are not measured, because the bias and tap gate nets take about 1.5 ns to recover from the start of switching. Levels are sampled at the centre of each UI, after the phase-to-line delay measured on the outer transitions of the same run, and averaged over the middle four symbols of each run, so each level includes all four drivers. The de-emphasis of a code is 20 log10 of the first symbol of a run over the mean of its last four symbols. Runs have nine symbols, so each driver carries the first symbol of one run. Currents are averaged over a whole number of 160 ps cycles.

| Figure | Meaning |
|---|---|
| driver.level_00_mv ... level_11_mv | differential level of each pair (b1 b0), taps at zero |
| driver.level_ratio | three times the smallest eye over the span of the outer levels |
| driver.delay_ps | phase edge at the source (50 %) to the line crossing |
| driver.deemphasis_codeN_db | de-emphasis at post-1 code N, post-2 at zero |
| driver.deemphasis_db, deemphasis_step_db | range over the codes and the largest step between adjacent codes |
| driver.lowest_output_mv | lowest single-ended output with full tap codes |
| driver.supply_ma_*, line_ma_* | current from the TX supply, and the same plus the far-end share of the line current |
| driver.zero_diff_mean_mv, zero_diff_peak_mv, zero_common_mode_mv | line in zero mode |
| clock.swing_mvppd | peak-to-peak differential swing of tx_clock |
| clock.offset_ps, offset_min_ps, offset_max_ps | delay from each data crossing to the next clock crossing |

A run fails when ngspice exits non-zero, prints an error, stops before the end of the analysis, or when any measurement cannot be made. The measurement functions have their own tests, run from this folder with `python3 -m unittest test_measure_driver`.
