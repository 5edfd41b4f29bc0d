# nemuxlane

nemuxlane is one lane of a die-to-die PHY for chiplets on an organic package. It carries 50 Gb/s per lane as 25 GBd PAM4, in a link of eight data lanes and one forwarded 12.5 GHz clock. The transmitter uses 4-PAM FIR pre-emphasis in the manner of the reference transmitter ("A 0.4-um CMOS 10-Gb/s 4-PAM Pre-Emphasis Serial Link Transmitter", sections System Architecture and Circuit Implementation): four current-mode drivers take turns on the line at quarter rate, and each cancels the tail of its own symbol with two post-cursor modules on tap current sources shared by the four drivers. No logic computes the pre-emphasised waveform. The receiver takes the forwarded clock through a CML buffer, a CML-to-CMOS divide-by-2 for quadrature and a switched-load delay line, and samples each phase with three StrongARM slicers with offset trim and threshold DACs. Logic for eight lanes (SystemVerilog) trains each lane itself: offset trim, outer thresholds, deskew of the delay line and word framing, with idle and wake.

Every block is hand-written SPICE on ASAP7 0.7 V FinFETs (BSIM-CMG), simulated in ngspice. The design is pre-layout. A symbol-by-symbol C++ model wraps the Verilated logic, takes its parameters from the transistor benches at each corner, and finds the codes that the lane then runs on transistors.

```
 die A (TX)                                                          die B (RX)
 die_a logic -> tx_ser -> tx_retime -> tx_gate -> tx_leg x4 drivers -+      +-> rx_term -> slicer x12 -> rx_decode -> rx_retime -> rx_des -> die_b logic
 (781.25 MHz)    ^  ^        ^            ^      tx_bias tx_tapdac   |      |              ^                              ^           (ref_clk_b)
                 |  tx_ring  |            |      tx_term (pads)      +-chan-+              | sclk[3:0]                    | slot[7:0]
 ph_in[3:0] -> tx_clkbuf ----+------------+                                                |                              rx_ring
 (6.25 GHz)              +-> tx_clkfwd + tx_term ------------- chan_pair -> rx_term -> clk_buf -> clk_div -> clk_cmos -> dly_line -> clk_phbuf
                                                                                       (shared by eight lanes)           (per lane)
 die_a and die_b meet only through the sideband: sb_req, sb_cmd, sb_ack, wake_req, link_up
```

## Results

Every figure below comes from the schematic (pre-layout transistors in ngspice) or, where the row says so, from the model. The lane's figures come from the lane bench run by hand at each corner on commit b542b0e (`python3 benches/lane/lane.py --corner CORNER`), and the blocks' figures from the CI run on a clean clone of commit 42a8c45 under `signoff run`, whose circuits are unchanged since. `signoff/pending` lists every row and part that is not met, with its reason.

The lane's blocks meet their rows at all four corners. The whole lane trains itself on the model with its logic and then carries PRBS7 on transistors without error over 128 symbols (256 bits) at tt, ss_cold and ff_cold. A short run proves no low error rate. At ss_hot the four slicer clocks lag quadrature by up to 11.0 ps with the lane's mismatch sample, the logic's training ends in the failure status and no PRBS run follows. At ss_cold phase 0 samples about 10 ps ahead of its eye centre, which leaves an eye of 16.3 mV against the 30 mV that the specification asks for at the slow corner. Both are open in the pending list (`review-sclk-skew`, `review-tx-driver-skew`).

![Eye at the slicer input at tt](doc/lane_eye_tt.png)

![Eye at the slicer input at ss_cold](doc/lane_eye_ss_cold.png)

The eyes above come from the lane bench's PRBS runs at tt and at ss_cold, the slow corner that ran (runs by hand at commit b542b0e, schematic). Each overlays two UI around every slicer clock edge of the compared window, with the three thresholds of phase 0 dashed.

### Rows of the specification

| Row | Specification | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| PRBS7 errors over at least 127 symbols (lane) | 0 | 0 of 128 | training failed | 0 of 128 | 0 of 128 |
| Smallest eye height at the slicer input (lane) | at least 30 mVppd, slow corner | 63.3 mV | no PRBS run | 16.3 mV | 65.0 mV |
| Lane energy (lane) | at most 0.8 pJ/bit at typical | 0.536 pJ/bit | | 0.558 pJ/bit | 0.665 pJ/bit |
| Level ratio into 100 ohm (driver) | at least 0.92, slow corner | 0.995 | 0.993 | 0.996 | 0.996 |
| De-emphasis range (driver) | at least 7 dB | 9.04 dB | 9.08 dB | 8.92 dB | 8.88 dB |
| Largest de-emphasis step (driver) | at most 1 dB | 0.80 dB | 0.87 dB | 0.80 dB | 0.70 dB |
| Slicer offset after trim, 30 seeds (offset) | at most 8 mV | 3.02 mV | 3.02 mV | 2.60 mV | 2.74 mV |
| Clock delay line range (delay) | at least 40 ps | 72.2 ps | 78.0 ps | 73.1 ps | 71.6 ps |
| Largest delay step over 128 codes (delay) | at most 2.5 ps | 0.69 ps | 0.83 ps | 0.73 ps | 0.69 ps |
| Model against transistors, eye height | within 20% | 6.1% | no PRBS run | 240% | 9.0% |
| Wake of eight lanes (model) | at most 64 word clocks | 48 word clocks on the model's typical test input (logic bench), no model bench yet | | | |
| Logic bench failures, cases, unknown outputs after reset in Icarus | 0, at least 6, 0 | 0, 22, 0 | | | |
| Channel loss, far-end crosstalk, pad capacitance | 6.0 to 6.3 dB, -36 to -32 dB, 150 fF | 6.15 dB, -34.0 dB, 150 fF | | | |

### Blocks at the corners

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Divider divides 12.5 GHz from both start states, quiet without a clock | yes | yes | yes | yes |
| Divider window at half of clk_buf's swing | 6 to 30 GHz | 6 to 26 GHz | 6 to 22 GHz | 6 to 30 GHz |
| Quadrature at the spine (divider) | 0.52 ps | 1.26 ps | 0.53 ps | 0.14 ps |
| clk_buf swing from the pads (divider) | 538 mVppd | 458 mVppd | 488 mVppd | 576 mVppd |
| Shared RX clock path power (divider) | 0.77 mW | 0.59 mW | 0.80 mW | 1.05 mW |
| Slicer-clock quadrature (delay) | 0.29 ps | 0.30 ps | 0.24 ps | 0.25 ps |
| Delay line and phase buffers of one lane (delay) | 0.55 mW | 0.44 mW | 0.43 mW | 0.70 mW |
| Main current, target 10 mA/rfactor (driver) | 10.36 mA | 8.63 mA | 12.08 mA | 12.99 mA |
| Outer swing into 100 ohm (driver) | 259 mV | 259 mV | 242 mV | 260 mV |
| Bias settling after tx_en (driver) | 370 ps | 450 ps | 450 ps | 290 ps |
| Raw slicer offset sigma (offset) | 31.1 mV | 34.6 mV | 29.9 mV | 31.0 mV |

### The lane's characterisation, training and PRBS run

The lane bench's partial decks, the model's training and the PRBS run at each corner, from the runs by hand at commit b542b0e. The cursors are those of the pulse with the tap codes in use, per level unit. The slicer clocks' lags are read from the pulse deck with the lane's mismatch sample, and the model's eye (noise-free, no crosstalk) samples each phase at its own lag.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Main cursor, post-1, post-2, pre-cursor | 49.5, -0.6, 0.3, 1.6 mV | 47.0, 0.2, -0.5, 2.7 mV | 44.4, -0.3, -0.3, 1.4 mV | 50.0, 0.0, 0.3, 1.1 mV |
| Post-1 and post-2 codes | 8, 1 | 10, 2 | 7, 2 | 6, 1 |
| t_0, delay line range | 34.2 ps, 71.9 ps | 18.9 ps, 77.5 ps | 0.1 ps, 72.7 ps | 35.9 ps, 71.3 ps |
| Lag of sclk1, sclk2, sclk3 behind quadrature | 6.2, 4.5, 3.7 ps | 11.0, 7.1, 5.9 ps | 9.5, 6.4, 5.6 ps | 4.0, 3.2, 2.4 ps |
| Largest raw offset of the lane's twelve slicers | 56.0 mV | 59.9 mV | 51.7 mV | 56.7 mV |
| Delay code found by the logic, training time | 69, 7,675 word clocks | training failed in framing (lane 2) | 58, 7,640 | 68, 7,693 |
| Outer thresholds found by the logic | +100.0, -107.5 mV | | +92.5, -92.5 mV | +97.5, -107.5 mV |
| Model eye height and width, lane 0 | 59.4 mV, 0.41 UI | | 55.5 mV, 0.36 UI | 59.1 mV, 0.48 UI |
| PRBS7 errors, symbols compared | 0, 128 | no PRBS run | 0, 128 | 0, 128 |
| Eye height and width at the slicer clocks | 63.3 mV, 0.406 UI | | 16.3 mV, 0.326 UI | 65.0 mV, 0.448 UI |
| Mean -3 and +3 levels at the slicer input | -152.3, +147.1 mV | | -124.5, +118.9 mV | -152.9, +148.5 mV |
| Power of both dies, energy, supply ripple | 26.8 mW, 0.536 pJ/bit, 8.0 mV | | 27.9 mW, 0.558 pJ/bit, 5.9 mV | 33.3 mW, 0.665 pJ/bit, 6.3 mV |

![Training of lane 0 on the model at tt](doc/training_tt.png)

The training trace above comes from the lane bench's training on the model at tt in the same run (model, not transistors).

### Crossed corners

Each block's shortest testbench ran once by hand at the crossings of tools/crossed_corners.toml. The divider divides at all four (window 6 to 18 GHz at the narrowest, x_ss_hot_rc_low). The driver meets its rows at all four, with the main current 6.0% low to 8.6% high. The delay line spans 71.6 to 78.9 ps with steps of at most 0.88 ps. The slicer offset after trim is 2.74 mV at x_ss_cold_rc_high. The transmitter's retime margins are 52.6 ps (setup) and 61.5 ps (hold) at x_ss_hot_rc_low and 59.2 and 56.4 ps at x_ff_hot_low_supply, and the receiver data path carries its 96 symbols without error at x_ss_cold_rc_high and x_ff_hot_low_supply. The slicer's threshold step is 2.46 to 3.02 mV and its trim step 2.95 to 3.58 mV over the four crossings, up to 20% above their nominal 2.5 and 3 mV at x_ss_cold_rc_high (slicer testbench).

### Cost

In the CI run on a clean clone of commit fe9c79a the lane bench took 43, 43 and 45 CPU minutes at tt, ss_cold and ff_cold, and stopped after the training at ss_hot. Its PRBS run takes 33 to 34 CPU minutes and 2.20e8 to 2.30e8 transistor-iterations, against the project's goal of 1.2e8 (`lane:goals`). The characterisation decks take about 7 (pulse), 4 (delay) and 2 (slicer offsets) CPU minutes. The delay testbench took 10.5 to 11.2 CPU minutes a corner and the offset testbench 4.1 to 5.3. The whole CI run, faults (164 s), tests and build included, took 233 CPU minutes and 51 minutes on eight cores, against the 200 CPU minutes that a 2-core machine can give it in 120 minutes (`review-lane-cpu`). That run reproduced every lane figure of the runs by hand above.


## Running it

On a fresh machine with the tools below, the lane runs at one corner and prints its figures with

    make lane CORNER=tt

The lane bench (`benches/lane/lane.py`) characterises the analog path on decks that hold only the blocks each figure needs: the pulse response, t_0 and the forwarded clock's swing from the driver line and the clock path down to the slicers, the clock path's delay at seven codes, and the offsets of the lane's twelve slicers with the lane's mismatch sample. It writes the model's parameter file, lets the logic train the lane on the model, and then runs PRBS7 through the whole lane on transistors with the codes that the logic found, starting from the lane's operating point with one node of every storage loop held. Every device carries its threshold offset, drawn from the lane's seed and the device's path.

The tests run with

    make test

which also builds the model and the logic bench (`make model`). `make lint` runs Verilator's lint on both dies' logic.

The sign-off runs with `signoff run signoff/lane.toml`. `signoff` is a tool that the project needs, installed on the machine and tested; the project writes none of its checks. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, which CI prints.

The project needs ngspice 45 with OSDI, the ASAP7 PDK under `$PDK_ROOT`, cmake and a C++17 compiler, Verilator 5 and Icarus Verilog, Python 3.11 with NumPy, and `signoff`. `.ci/run` installs what is missing from Debian's packages and PyPI, builds everything, runs the tests and signs off every configuration in `signoff/`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one leaf block a file, hand-written SPICE with the reason for each device size beside it |
| `circuits/assembly/` | the levels above the leaf blocks (driver line, transmitter core, receiver clock and data paths) |
| `channel/` | the package channel's generator and the generated RLGC ladder |
| `rtl/` | the logic of both dies for eight lanes, one module a file (`doc/logic.rst`) |
| `model/` | the C++ model around the Verilated logic, its lane program and the logic bench (`doc/model.rst`) |
| `benches/` | testbenches: the lane, the channel, the driver, the divider, the delay line, the slicer offset, the slicer, the transmitter core, the receiver data path and the logic's reset test |
| `measure/` | the lane bench's measurements in C++ (PRBS reference, word comparison, eye, energy) with their tests |
| `standins/` | behavioural stand-ins of the assemblies, used only to bring the lane bench up |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tools/` | the corner header for runs by hand, and the crossed corners |
| `doc/` | design notes, the design review, the design failures, the channel, the logic, the model and the measurements |
| `tests/` | tests, test cases written here (`tests/cases/`), deliberate test bugs for the fault checks (`tests/faults/`) and the list of known misses |
