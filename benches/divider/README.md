# Divider testbench

The bench runs the shared RX clock path as the lane holds it: rx_clock (rx_term, clk_buf, clk_div, clk_cmos and the spine's wire) with the eight lanes' loads on the far end of the spine and a word-clock inverter. The lanes' loads are one rx_lane_load instance with lanes = 8, which drops only their own mismatch. A 50 ohm source on each pad drives it, and every figure comes from the schematic. It runs once per corner under signoff, or by hand at any corner of the limits file or of tools/crossed_corners.toml:

    signoff sim signoff/lane.toml divider --corner ss_cold
    python3 benches/divider/divider.py --corner x_ss_cold_rc_high --dir build/divider/x_ss_cold_rc_high

## Clock path

clk_buf is three CML stages whose tails share one gate voltage (vb). A servo holds a quarter-size replica of one stage side (4.8 kohm against a quarter tail) at vref, a fixed share (4/7) of vdd taken from a resistor divider. The stage swing I*R is then vdd - vref (0.3 V at 0.7 V) whatever the process, the temperature and rfactor. In idle the reference divider is switched off, so vref falls to 0 and turns the servo pair off, and vb is held low.

clk_div converts each side of clk_buf's output to CMOS on an ac coupled inverter biased at its own threshold, so the duty cycle of ck and ckb follows the input crossings. That first inverter is slvt with 12 fins a device, because an lvt inverter biased at mid-supply has too little gain at ss_cold to divide above 15 GHz. Its own threshold offset cancels in its self-bias. A 12-fin inverter follows it, and two cross-coupled inverters of 2 fins keep ck and ckb complementary. A static master-slave pair of differential transmission-gate latches divides by two. The master (i, ib) opens on ck and the slave (q, qb) on ckb, so q lags i by one input half-period. Each latch stores on a cross-coupled pair, so i and ib (and q and qb) are always complementary and every start state divides. In idle ck is parked low and ckb high, which leaves the slave alone transparent.

Under threshold mismatch the spacing of the four phases is set by the devices that switch after the converter's first stage: the latch keepers and output inverters, the second converter stage and clk_cmos's input inverters. These are twice their first size (6-fin pass gates, 2-fin keepers, 6-fin outputs).

clk_cmos takes the four full-swing outputs onto 4-fin inverters, gates them with the enable and drives the spine through a chain of about fanout four (12-fin inverter, 24-fin nand2, 96-fin inverter). Each spine phase is a pi of 40 fF, 500 ohm x rfactor and 40 fF, with the lanes on its far end (ph0 from i, ph1 from q, ph2 from ib, ph3 from qb). The wire alone sets a far-end time constant of 16 to 24 ps over rfactor's spread, so the far-end edges take 28 to 47 ps from 20 to 80 percent over the four corners, and more fins in the driver buy little.

## Runs

| Run | Pads | Enable | Start state | Mismatch | Window |
|---|---|---|---|---|---|
| start_a, start_b | 12.5 GHz at the pad swing | high | a (i high, q low) and b (i low, q high) | none | 0.6 ns to the end |
| seed11, seed1 to seed8 | 12.5 GHz at the pad swing | high | a | the lane's seed (lane_seed) and seeds 1 to 8 | 0.6 ns to the end |
| quiet | common mode, no clock | high | a | none | 0.6 ns to the end |
| idle | 12.5 GHz at the pad swing | low | a | none | 0.6 ns to the end |
| window_F | none; clk_div and clk_cmos alone, sine at F | high | a | none | after two input periods |

Each start state is held by .ic lines through the operating point and released at the start of the transient. The window runs drive cp and cn through 1200 ohm times rfactor (the load of clk_buf's last stage) with half of the smallest clk_buf swing measured in start_a and start_b, around their common mode. The spine sits behind clk_cmos's drivers and is left out of them. Every run uses trap with a 1 ps largest step.

The seed runs draw every transistor's threshold offset (delvtrand) from the seed and the device's instance path, with the corner's vt_sigma for one fin scaled by one over the root of its fins, in benches/common/mismatch.py as the other testbenches do. ngspice prints every value back before the run and the bench compares them. The seeds run in start state a only. The pad source has no period alternation, so both states put the same edges on the same phases and differ only in which input edge comes first. The skew testbench covers the two states with the TX clock's own alternation.

The pad source has 20 ps edges (a quarter period), because the channel delivers the 12.5 GHz clock nearly sinusoidal. It starts halfway up its first edge, so the operating point sees the clock's mean level. Started from its low level, the ac coupled converter took the first 0.6 ns to recentre, and that transient set the quadrature figure (0.94 ps at ss_hot against 0.10 ps started at the mean, runs by hand on the 625 ohm spine, runs/h1/x2_ss_hot and runs/h1/x2mid_ss_hot). The swing at the pads is 134 mVppd at tt and ff, the first lane's figure at tt. At ss it is 95 mVppd, the first lane's estimate at ss_cold, which the driver bias of that lane lowered by about a quarter. The pad common mode is vdd - 80 mV.

## Figures

| Figure | Meaning |
|---|---|
| toggles | 1 when, in both start runs and in every seed run, every period of i - ib and of q - qb lasts two input periods within a quarter period, with at least three periods in the window |
| toggles_start_a, toggles_start_b, toggles_seeds | the same for one start state, and for the seed runs together |
| quiet_transitions | swings of i - ib and q - qb through +-10% of vdd with the clock stopped |
| idle_transitions, idle_power_uw | the same swings and the path's power with the enable low |
| quadrature_error_ps | largest distance of a far-end spine phase's rising edge from a 40 ps grid fitted to the four edges of its cycle, over every cycle of a seed run, worst over the seeds |
| quadrature_worst_seed | the seed that gives quadrature_error_ps (the first one on a tie) |
| quadrature_nominal_ps | the same distance without mismatch, worst of the two start runs |
| spine_edge_ps | slowest 20 to 80 percent rise or fall of the four far-end spine phases in the two start runs |
| pad_mvppd, clk_buf_mvppd | peak-to-peak differential swing at the pads and at cp - cn |
| power_mw | vdd times the path's mean supply current in start_a, less the forwarded clock's current through rx_term; the lanes' loads are on a supply of their own |
| window_swing_mvppd | the differential swing of the window runs |
| window_low_ghz, window_high_ghz | ends of the unbroken run of divided frequencies around 12.5 GHz among 6, 10, 12.5, 15, 18, 22, 26 and 30 GHz; both are 12.5 when 12.5 GHz itself fails |
| cpu_s, transistor_iterations | the bench's ngspice CPU seconds, and the sum over its runs of transistors times Newton iterations (from `rusage all`) |

The project's rows hold toggles at 1, quiet_transitions at 0, window_low_ghz at most 10, window_high_ghz at least 15 and quadrature_error_ps at most 2 at every corner. The quadrature row now holds the worst of the lane's seed and seeds 1 to 8, and no longer the error without mismatch, which is printed as quadrature_nominal_ps and gates nothing.

A failed ngspice run, a run that stops before its end, a missing or garbled table, a mismatch value that ngspice does not print back, a missing count of Newton iterations, a spine phase without whole edges, or a divider that does not toggle makes the bench exit non-zero.

## Results

Schematic, on the circuits of commit 396b49f. The locked corners ran under `signoff sim signoff/lane.toml divider --corner ss_cold,ss_hot,tt,ff_cold -j 1` (run folder runs/h1/final), the crossed corners by hand with `divider.py --corner X` (run folders runs/h1/crossed/X). The quadrature columns give the error without mismatch and the worst over the nine seeds, with that seed.

| Corner | quadrature, none (ps) | quadrature, worst seed (ps) | pads (mVppd) | clk_buf (mVppd) | power (mW) | idle (uW) | window (GHz) | spine edge (ps) | CPU (s) | transistor-iterations |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold | 0.074 | 1.039 (7) | 94.7 | 461.3 | 2.047 | 43.7 | 6 to 26 | 33.3 | 136 | 1.97e7 |
| ss_hot | 0.135 | 1.194 (7) | 94.1 | 420.1 | 1.803 | 35.6 | 6 to 22 | 46.7 | 130 | 1.85e7 |
| tt | 0.096 | 0.844 (3) | 133.7 | 520.1 | 2.202 | 42.2 | 6 to 30 | 36.2 | 100 | 2.04e7 |
| ff_cold | 0.034 | 0.769 (3) | 134.0 | 562.4 | 2.750 | 57.8 | 6 to 30 | 28.5 | 131 | 2.10e7 |
| x_ss_cold_rc_high | 0.176 | 1.085 (7) | 94.1 | 478.7 | 1.764 | 31.1 | 6 to 26 | 44.0 | 88 | 1.95e7 |
| x_ff_hot_low_supply | 0.082 | 0.844 (3) | 133.7 | 474.3 | 2.101 | 44.1 | 6 to 30 | 35.9 | 88 | 1.95e7 |
| x_ss_hot_rc_low | 0.006 | 1.154 (7) | 95.0 | 353.2 | 2.089 | 54.0 | 6 to 22 | 36.1 | 86 | 1.86e7 |
| x_ff_cold_rc_high | 0.166 | 0.716 (3) | 132.7 | 557.4 | 2.405 | 40.5 | 6 to 30 | 39.9 | 99 | 2.07e7 |

Both start states and every seed toggle, and the quiet and idle runs show no transition at every corner. 6 GHz is the lowest frequency tried, so the window's low end is at most 6 GHz. The CPU seconds were measured with up to two other benches' simulations sharing the machine, so the transistor-iterations are the figure to budget by. The bench makes 17 ngspice runs a corner, about 2e7 transistor-iterations in all. Before the seed runs it made 12 and took 101 to 128 CPU seconds a corner in the last CI run, and the seed runs cost little more than that because the lanes' loads are now one instance.

The spine's wire costs most of the power. On the circuits of commit 047baf3 with the same wire, the path drew 1.09, 0.85, 1.17 and 1.64 mW at ss_cold, ss_hot, tt and ff_cold, but its 10-fin drivers left only 247 mV of swing at the far end at ss_cold, so the phases never crossed mid-supply with margin (runs by hand, runs/h1/old500_X). The larger drivers and divider add 0.96, 0.95, 1.03 and 1.11 mW to that. By estimate, most of the idle power is the current that parks clk_div's converter inputs against their 20 kohm feedback resistors. It was not measured on its own.
