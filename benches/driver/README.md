# Driver testbench

The testbench drives one tx_line and loads each output with 50 ohm to a separate far-end supply, which with the 50 ohm of tx_term gives 100 ohm differential. The four phases come from 50 ohm pulse sources with 10 ps edges and 5 fF, each buffered by two inverters (nf=4, then nf=16), and phb comes from its own complementary source through an equal buffer. Every data copy is a PWL source behind 200 ohm with 20 ps edges. A copy changes 60 ps before its window opens at the phase source, so it is settled about 40 ps before the buffered window opens and is held about 40 ps after the window closes. The reference vref is 0.42 V behind 1 kohm, and the static inputs (zero, tx_en, clk_en, tap codes) are driven behind 1 kohm.

`driver.py` runs two ngspice decks one after the other and prints every figure as `name = value`. Under signoff it is the command bench `driver` of signoff/lane.toml, works in $SIGNOFF_DIR and includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST, with circuits/assembly/tx_line.sp and tx_clock.sp. By hand, at any corner of the limits or of tools/crossed_corners.toml:

```
python3 benches/driver/driver.py --corner ss_cold --dir build/driver/ss_cold
```

| Deck | Pattern | Taps (post-1, post-2) |
|---|---|---|
| levels | tx_en and clk_en rise at 0.1 ns on a steady +3 (24 symbols), then runs of six of -3, -1, +1, +3, then 12 alternating outer symbols, with tx_clock on the same phases | 0, 0 |
| sweep | alternating runs of nine outer symbols, one run for each block: post-1 codes 0 to 15, then full codes, then zero mode | N, 0, then 15, 7, then 0, 0 |

In the sweep the de-emphasis of a code is 20 log10 of the first symbol of its run over the mean of symbols 3 and 4, which stand for the steady level of a long run (at ss_hot the second symbol is still about 5 % above it). A tap code reaches the line within a few ps of its input, so the next block's codes are applied at symbol 6, after the last steady sample, and have about 4 UI to settle before the next peak. The signs alternate from code to code, and the run length of nine moves the measured first symbol over all four drivers. Levels and the common mode are sampled at the centre of each UI, after the phase-to-line delay measured on the outer transitions of the levels deck, and each level is the mean of the middle four symbols of its run, so it includes all four drivers.

The names below are printed as they stand, and signoff reads them as driver.NAME (driver.level_ratio, driver.deemphasis_db and driver.deemphasis_step_db are rows of the specification).

| Figure | Meaning |
|---|---|
| settle_ps | from tx_en (50 % of its source edge) to the end of the last UI whose mean differential output is more than 2 % off its final value |
| level_00_mv ... level_11_mv | differential level of each pair (b1 b0), taps at zero |
| level_ratio | three times the smallest eye over the span of the outer levels |
| outer_swing_mv, main_ma, main_target_ma | half the span of the outer levels, the main current that it implies through 25 ohm times rfactor per side, and 10 mA over rfactor |
| delay_ps | phase edge at the source (50 %) to the line crossing |
| deemphasis_codeN_db | de-emphasis at post-1 code N, post-2 at zero |
| deemphasis_db, deemphasis_step_db | range over the codes and the largest step between adjacent codes |
| lowest_output_mv | lowest single-ended output at full tap codes |
| supply_ma_*, line_ma_taps_zero | current from the TX supply, and the same plus the far-end share of the line current |
| data_common_mode_mv | common mode at the UI centres while the levels run |
| zero_diff_mv, zero_diff_peak_mv, zero_common_mode_mv | line in zero mode: differential at the centres, largest differential at any time, common mode at the centres |
| zero_cm_error_mv | zero-mode common mode less the common mode of the data |
| clock_swing_mvppd, clock_supply_ma | peak-to-peak differential swing of tx_clock and its supply current |
| clock_offset_ps, clock_offset_min_ps, clock_offset_max_ps | delay from each data crossing to the next clock crossing |

A run fails when ngspice exits non-zero, prints an error, stops before the end of the analysis, or when any measurement cannot be made. The measurement functions have their own tests, run from this folder with `python3 -m unittest test_measure_driver`.

## Fault

tests/faults/driver_tap_weight.patch gives the post-1 DAC's most significant bit the fin counts of bit 2. The [[fault]] entry in signoff/lane.toml expects it to fail the de-emphasis step row.
