# Divider testbench

The bench runs the shared RX clock path as the lane holds it: rx_clock (rx_term, clk_buf, clk_div and clk_cmos) with eight rx_lane_load instances and a word-clock inverter on the spine. A 50 ohm source on each pad drives it, and every figure comes from the schematic. It runs once per corner under signoff, or by hand at any corner of the limits file or of tools/crossed_corners.toml:

    signoff sim signoff/lane.toml divider --corner ss_cold
    python3 benches/divider/divider.py --corner x_ss_cold_rc_high --dir build/divider/x_ss_cold_rc_high

## Clock path

clk_buf is three CML stages whose tails share one gate voltage (vb). A servo holds a quarter-size replica of one stage side (4.8 kohm against a quarter tail) at vref, a fixed share (4/7) of vdd taken from a resistor divider. The stage swing I*R is then vdd - vref (0.3 V at 0.7 V) whatever the process, the temperature and rfactor. In idle the reference divider is switched off, so vref falls to 0 and turns the servo pair off, and vb is held low.

clk_div converts each side of clk_buf's output to CMOS on an ac coupled inverter biased at its own threshold, so the duty cycle of ck and ckb follows the input crossings. Two weak cross-coupled inverters keep ck and ckb complementary. A static master-slave pair of differential transmission-gate latches divides by two. The master (i, ib) opens on ck and the slave (q, qb) on ckb, so q lags i by one input half-period. Each latch stores on a cross-coupled pair, so i and ib (and q and qb) are always complementary and every start state divides. In idle ck is parked low and ckb high, which leaves the slave alone transparent.

clk_cmos takes the four full-swing outputs straight onto inverters, then gates them with the enable and drives the spine (ph0 from i, ph1 from q, ph2 from ib, ph3 from qb).

## Runs

| Run | Pads | Enable | Start state | Window |
|---|---|---|---|---|
| start_a, start_b | 12.5 GHz at the pad swing | high | a (i high, q low) and b (i low, q high) | 0.6 ns to the end |
| quiet | common mode, no clock | high | a | 0.6 ns to the end |
| idle | 12.5 GHz at the pad swing | low | a | 0.6 ns to the end |
| window_F | none; clk_div and clk_cmos alone, sine at F | high | a | after two input periods |

Each start state is held by .ic lines through the operating point and released at the start of the transient. The window runs drive cp and cn through 1200 ohm times rfactor (the load of clk_buf's last stage) with half of the smallest clk_buf swing measured in start_a and start_b, around their common mode. Every run uses trap with a 1 ps largest step.

The pad source has 20 ps edges (a quarter period), because the channel delivers the 12.5 GHz clock nearly sinusoidal. Its swing at the pads is 134 mVppd at tt and ff, the first lane's figure at tt. At ss it is 95 mVppd, the first lane's estimate at ss_cold, which the driver bias of that lane lowered by about a quarter. The pad common mode is vdd - 80 mV.

## Figures

| Figure | Meaning |
|---|---|
| toggles | 1 when, in both start runs, every period of i - ib and of q - qb lasts two input periods within a quarter period, with at least three periods in the window |
| toggles_start_a, toggles_start_b | the same for one start state |
| quiet_transitions | swings of i - ib and q - qb through +-10% of vdd with the clock stopped |
| idle_transitions, idle_power_uw | the same swings and the path's power with the enable low |
| quadrature_error_ps | largest distance of a spine phase's rising edge from a 40 ps grid fitted to the four edges of its cycle, over every cycle of both start runs |
| pad_mvppd, clk_buf_mvppd | peak-to-peak differential swing at the pads and at cp - cn |
| power_mw | vdd times the path's mean supply current in start_a, less the forwarded clock's current through rx_term |
| window_swing_mvppd | the differential swing of the window runs |
| window_low_ghz, window_high_ghz | ends of the unbroken run of divided frequencies around 12.5 GHz among 6, 10, 12.5, 15, 18, 22, 26 and 30 GHz; both are 12.5 when 12.5 GHz itself fails |

The project's rows hold toggles at 1, quiet_transitions at 0, window_low_ghz at most 10, window_high_ghz at least 15 and quadrature_error_ps at most 2 at every corner. The schematic carries no threshold mismatch, so the quadrature figure is systematic only.

A failed ngspice run, a run that stops before its end, a missing or garbled table, or a divider that does not toggle makes the bench exit non-zero.

## Results

Schematic, on the circuits as they stand. The locked corners ran under `signoff sim signoff/lane.toml divider --corner X`, the crossed corners by hand with `divider.py --corner X`.

| Corner | toggles | quiet | quadrature (ps) | pads (mVppd) | clk_buf (mVppd) | power (mW) | idle (uW) | window (GHz) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | 0 | 0.522 | 133.7 | 538.1 | 0.771 | 37.9 | 6 to 30 | 117 |
| ss_hot | 1 | 0 | 1.264 | 94.2 | 457.7 | 0.591 | 27.5 | 6 to 26 | 101 |
| ss_cold | 1 | 0 | 0.528 | 94.7 | 488.1 | 0.801 | 36.6 | 6 to 22 | 112 |
| ff_cold | 1 | 0 | 0.135 | 134.0 | 575.7 | 1.054 | 53.0 | 6 to 30 | 128 |
| x_ss_cold_rc_high | 1 | 0 | 1.349 | 94.1 | 501.7 | 0.575 | 28.2 | 6 to 26 | 113 |
| x_ff_hot_low_supply | 1 | 0 | 0.471 | 133.7 | 486.7 | 0.726 | 35.5 | 6 to 30 | 110 |
| x_ss_hot_rc_low | 1 | 0 | 0.066 | 95.0 | 380.3 | 0.816 | 35.3 | 6 to 18 | 119 |
| x_ff_cold_rc_high | 1 | 0 | 1.020 | 132.7 | 593.2 | 0.762 | 38.3 | 6 to 30 | 135 |

Both start states toggle and the idle run shows no transition at every corner. 6 GHz is the lowest frequency tried, so the window's low end is at most 6 GHz. The quadrature figure is set by the first cycles after the held state is released, and the error shrinks cycle by cycle after them. By estimate, most of the idle power is the current that parks clk_div's converter inputs against their 20 kohm feedback resistors. It was not measured on its own.
