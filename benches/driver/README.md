# Driver testbench

The testbench drives one tx_line and loads each output with 50 ohm to a separate far-end supply, which with the 50 ohm of tx_term gives 100 ohm differential. The four phases come from 50 ohm pulse sources with 10 ps edges and 5 fF, each buffered by two inverters (nf=4, then nf=16), and phb comes from its own complementary source through an equal buffer. Every data copy is a PWL source behind 200 ohm with 20 ps edges. A copy changes 60 ps before its window opens at the phase source, so it is settled about 40 ps before the buffered window opens and is held about 40 ps after the window closes. The reference vref is 0.42 V behind 1 kohm, and the static inputs (zero, tx_en, clk_en, tap codes) are driven behind 1 kohm.

`driver.py` runs three ngspice decks one after the other and prints every figure as `name = value`. Under signoff it is the command bench `driver` of signoff/lane.toml, works in $SIGNOFF_DIR and includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST, with circuits/assembly/tx_line.sp and tx_clock.sp. By hand, at any corner of the limits or of tools/crossed_corners.toml:

```
python3 benches/driver/driver.py --corner ss_cold --dir build/driver/ss_cold
```

| Deck | Pattern | Taps (post-1, post-2) |
|---|---|---|
| levels | tx_en and clk_en rise at 0.1 ns on a steady +3 (24 symbols), then runs of six of -3, -1, +1, +3, then 12 alternating outer symbols, with tx_clock on the same phases | 0, 0 |
| sweep | alternating runs of thirteen outer symbols, one run for each block: post-1 codes 0 to 15, then full codes, then zero mode | N, 0, then 15, 7, then 0, 0 |
| held | two operating points with driver 0's main window held open at +3, and the post-1 of driver 3 and the post-2 of driver 2 (whose windows open with it) at -3, so every module pulls outn: taps at zero on the free line, then full taps with outn held by a bench source at the sweep's lowest output | 0, 0, then 15, 7 |

In the sweep the de-emphasis of a code is 20 log10 of the first symbol of its run over the mean of symbols 3 and 4, which stand for the steady level of a long run (at ss_hot the second symbol is still about 5 % above it). The range is the de-emphasis at full post-1 code (15) against 0 dB, so the line's own ISI, which puts code 0 below 0 dB, counts against it. The next block's codes are applied at symbol 6, after the last steady sample, and have 8 UI to settle before the next peak. A tap DAC gate charges from vbias through its own switch in about 6 UI at ss_cold, and runs of nine (4 UI) read code 8 about 0.17 dB low. The signs alternate from code to code, and the run length of thirteen moves the measured first symbol over all four drivers. Levels and the common mode are sampled at the centre of each UI, after the phase-to-line delay measured on the outer transitions of the levels deck, and each level is the mean of the middle four symbols of its run, so it includes all four drivers.

The held deck gives the main tails' current at the lowest output with full taps, from the devices' own drain current (`@n.xline.xbias.nt1_0[ids]` and `nt0_0`), and their drain voltage against the model's saturation voltage (vdssat). The lowest output of the sweep is a dip at the opening of a window, so holding the line there for the whole operating point errs on the safe side.

The names below are printed as they stand, and signoff reads them as driver.NAME (driver.level_ratio, driver.deemphasis_db and driver.deemphasis_step_db are rows of the specification).

| Figure | Meaning |
|---|---|
| settle_ps | from tx_en (50 % of its source edge) to the end of the last UI whose mean differential output is more than 2 % off its final value |
| level_00_mv ... level_11_mv | differential level of each pair (b1 b0), taps at zero |
| level_ratio | three times the smallest eye over the span of the outer levels |
| outer_swing_mv, main_ma, main_target_ma | half the span of the outer levels, the main current that it implies through 25 ohm times rfactor per side, and 10 mA over rfactor |
| delay_ps | phase edge at the source (50 %) to the line crossing |
| deemphasis_codeN_db | de-emphasis at post-1 code N, post-2 at zero |
| deemphasis_db | de-emphasis at post-1 code 15 against 0 dB |
| deemphasis_step_db | largest step between adjacent codes |
| lowest_output_mv | lowest single-ended output at full tap codes |
| main_held_ma, main_full_taps_ma, main_full_taps_ratio | held deck: driver 0's main tail current with taps at zero, the same at full taps with outn at lowest_output_mv, and their ratio |
| held_low_mv | outn in the held deck at full taps (lowest_output_mv, as held) |
| tail_taps_zero_mv, tail_full_taps_mv, tail_vdsat_mv | lower of the two main tail voltages with taps at zero and at full taps, and the larger vdssat of the two tail devices at full taps |
| supply_ma_*, line_ma_taps_zero | current from the TX supply, and the same plus the far-end share of the line current |
| data_common_mode_mv | common mode at the UI centres while the levels run |
| zero_diff_mv, zero_diff_peak_mv, zero_common_mode_mv | line in zero mode: differential at the centres, largest differential at any time, common mode at the centres |
| zero_cm_error_mv | zero-mode common mode less the common mode of the data |
| clock_swing_mvppd, clock_supply_ma | peak-to-peak differential swing of tx_clock and its supply current |
| clock_offset_ps, clock_offset_min_ps, clock_offset_max_ps | delay from each data crossing to the next clock crossing |

A run fails when ngspice exits non-zero, prints an error, stops before the end of the analysis, or when any measurement cannot be made. The measurement functions have their own tests, run from this folder with `python3 -m unittest test_measure_driver`.

## Runs

Runs by hand of commit 2bf2597 at the four corners (schematic, junction areas on every device), one ngspice thread each with up to eight runs sharing an 8-core machine. The CPU is the three decks together.

| Figure | ss_cold | ss_hot | tt | ff_cold |
|---|---|---|---|---|
| level_ratio (at least 0.92 at the slow corners) | 0.9970 | 0.9951 | 0.9930 | 0.9920 |
| deemphasis_db (at least 7 dB) | 8.292 | 7.161 | 7.392 | 7.855 |
| deemphasis_code0_db | -0.825 | -1.989 | -1.735 | -1.187 |
| deemphasis_step_db (at most 1 dB), at code 0 to 1 at every corner | 0.835 | 0.775 | 0.934 | 0.933 |
| main_ma against main_target_ma | 12.290 / 12.500 | 8.747 / 8.333 | 10.800 / 10.000 | 13.457 / 12.500 |
| main_held_ma, main_full_taps_ma | 12.002, 11.250 | 8.501, 7.930 | 10.283, 9.509 | 13.017, 12.034 |
| main_full_taps_ratio | 0.9373 | 0.9329 | 0.9248 | 0.9245 |
| lowest_output_mv | 273.0 | 258.9 | 245.3 | 260.1 |
| tail_full_taps_mv against tail_vdsat_mv | 145.5 / 126.1 | 162.4 / 129.5 | 166.3 / 112.5 | 182.5 / 106.8 |
| tail_taps_zero_mv | 206.0 | 247.0 | 292.4 | 328.0 |
| supply_ma_taps_zero, supply_ma_full_taps | 8.839, 13.070 | 6.952, 9.984 | 8.681, 12.324 | 10.914, 15.494 |
| settle_ps | 530 | 530 | 450 | 370 |
| zero_diff_mv, zero_cm_error_mv | -0.02, -4.2 | -0.09, -4.5 | -0.00, -2.1 | 0.00, -2.2 |
| clock_swing_mvppd, clock_offset_ps | 234.9, 4.86 | 220.9, 5.03 | 249.6, 0.38 | 260.6, 38.76 |
| CPU seconds | 266 | 297 | 278 | 275 |

The main tails stay above the model's saturation voltage at the lowest output with full taps at every corner, by 19.4 mV at ss_cold. Their current still falls by 6 to 8 percent there against taps at zero, which is the output conductance of the 21 nm tails over the 58 to 146 mV that their drain moves, not a loss of saturation. main_ma runs 2 to 5 percent above main_held_ma. The excess grew with the tail width in the sizing runs, as the charge of a main tail that discharges while its window is closed and is charged again from the line when it opens would, but this was not measured apart. The range is smallest at ss_hot, where the line's own ISI puts code 0 at -2.0 dB. Zero mode holds both data gates of every leg high, so its differential stays within 0.1 mV of zero. The zero-mode trim testbench (`benches/zero_trim`) runs the same line in zero mode with the data running, through the channel, and holds the offset that the trim leaves to the specification's 8 mV. The first code's step is the largest at every corner. At tt (commit bc22b3b) code 1 lowered the steady level by 10.8 mV against 7.6 to 9.9 mV for each code above it, and raised the first symbol by 14.8 mV against 4.8 to 8.7 mV, so the first LSB alone counts for more than one LSB in both. The cause is not established. At ff_cold the data crossing comes 1.2 ps after the forwarded clock's, so clock_offset_ps wraps to 38.76.

At the crossed corner x_ff_cold_rc_high of tools/crossed_corners.toml the range is 6.105 dB, with the largest step 0.945 dB and the level ratio 0.9828 (same commit). It misses 7 dB, as it did before these sizes (6.370 dB), because code 0 sits at -2.8 dB there and main_ma runs 7 percent above main_held_ma. At x_ss_cold_rc_high the range was 7.341 dB with the largest step 0.798 dB and the level ratio 0.9951 at commit c221385, before tx_gate's data gates, and that corner was not run again.

Before these sizes (window gates at fanout sixteen, tail units of 12 fins), the same testbench gave a range of 5.86 dB at ss_hot and 8.03 dB at ff_cold, and the held deck at ss_cold, at the lowest output of 255 mV that the sweep then gave, put the tails at 140 mV against a saturation voltage of 174 mV with the main current at 0.884 of its value at taps zero. The slow window gates alone cost 30 mV of dip at the lowest output at ss_cold and 1.45 dB of range at ss_hot.

## Fault

tests/faults/driver_tap_weight.patch gives the post-1 DAC's most significant bit the fin counts of bit 2. The [[fault]] entry in signoff/lane.toml expects it to fail the de-emphasis step row. In a run by hand at ss_cold on commit c221385 the de-emphasis fell from 3.666 dB at code 7 to 1.905 dB at code 8, a step of 1.761 dB.
