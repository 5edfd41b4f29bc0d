# nemuxlane

nemuxlane is one lane of a die-to-die PHY for chiplets on an organic package. It carries 50 Gb/s per lane as 25 GBd PAM4, in a link of eight data lanes and one forwarded 12.5 GHz clock. The transmitter uses 4-PAM FIR pre-emphasis in the manner of the reference transmitter ("A 0.4-um CMOS 10-Gb/s 4-PAM Pre-Emphasis Serial Link Transmitter", sections System Architecture and Circuit Implementation): four current-mode drivers take turns on the line at quarter rate, and each cancels the tail of its own symbol with two post-cursor modules on tap current sources shared by the four drivers. No logic computes the pre-emphasised waveform. The receiver takes the forwarded clock through a CML buffer, a divide-by-2 for quadrature and a switched-load delay line, and samples each phase with three StrongARM slicers.

Every block is hand-written SPICE on ASAP7 0.7 V FinFETs (BSIM-CMG), simulated in ngspice. The design is pre-layout.

```
 die A (TX)                                                          die B (RX)
 word[63:0] -> tx_ser -> tx_retime -> tx_gate -> tx_leg x4 drivers -+      +-> rx_term -> slicer x12 -> rx_decode -> rx_retime -> rx_des -> word[63:0]
 (781.25 MHz)  ^  ^        ^            ^        tx_bias tx_tapdac  |      |              ^                              ^
               |  tx_ring  |            |        tx_term (pads)     +-chan-+              | sclk[3:0]                    | slot[7:0]
 ph_in[3:0] -> tx_clkbuf --+------------+                                                 |                              rx_ring
 (6.25 GHz)               +-> tx_clkfwd + tx_term -------------- chan_pair -> rx_term -> clk_buf -> clk_div -> clk_cmos -> dly_line -> clk_phbuf
                                                                                         (shared by eight lanes)        (per lane)
```

## Results

Every figure comes from the schematic (pre-layout transistors in ngspice) at the typical corner unless the row says otherwise, and names the run that made it. At tt the whole lane carries PRBS7 through pads and channel with no symbol error, on the codes that the bench computed from its own characterisation. A short run proves no low error rate: the run compares 128 symbols (256 bits). At ss_hot and ss_cold the divide-by-2 does not toggle on the forwarded clock, so the lane stops in its characterisation there. At ff_cold the characterisation and delay runs pass, and the PRBS run, which takes over an hour of CPU there, has no recorded result yet.

| Figure | Specification | Result | Run |
|---|---|---|---|
| PRBS7 symbol errors, typical | 0 over at least 127 symbols | 0 errors over 128 symbols | lane bench under `signoff run`, tt |
| Eye height and width at the slicer input (smallest of three eyes, at the slicer clocks) | at least 30 mVppd at the slow corner | 81.3 mV, 0.56 UI | lane bench under `signoff run`, tt |
| Levels at the slicer input | | -148.2 / -49.8 / +50.9 / +146.5 mV | lane bench under `signoff run`, tt |
| Lane energy, both dies, whole forwarded-clock and shared RX clock path | at most 0.8 pJ/bit | 0.511 pJ/bit (25.6 mW) | lane bench under `signoff run`, tt |
| Supply ripple over the compared symbols, largest threshold change | | 4.3 mV, 0.68 mV | lane bench under `signoff run`, tt |
| Main cursor, post-cursors 1 and 2, pre-cursor at the slicer input | | 51.1, 8.8, 3.0, 0.9 mV per level step | lane characterisation under `signoff run`, tt |
| t_0, data eye centre at the pads to sclk0 at code 0 (modulo one UI) | | 2.7 ps | lane characterisation under `signoff run`, tt |
| Forwarded clock at the receiver's pads | | 134.3 mVppd | lane characterisation under `signoff run`, tt |
| Clock path delay at codes 32, 64, 96, 127 from code 0 | | 30.0, 58.9, 85.3, 107.6 ps | lane delay run under `signoff run`, tt |
| Codes chosen: post-1, post-2, delay, outer thresholds | | 6, 1, 40, +-101.9 mV | lane bench under `signoff run`, tt |
| CPU of the lane bench, and transistors times Newton iterations | 19 CPU minutes (plan) | 57 CPU minutes, 3.1e+08 | lane bench under `signoff run`, tt |
| Channel loss at 12.5 GHz, no pads | 6.0 to 6.3 dB | 6.15 dB | `benches/channel.sp` under `signoff run`, tt |
| Far-end crosstalk from each neighbour | -36 to -32 dB | -34.0 dB | `benches/channel.sp` under `signoff run`, tt |
| Pad and ESD capacitance | at least 150 fF | 150 fF | `benches/channel.sp` under `signoff run`, tt |
| Driver levels 00 / 01 / 10 / 11 | one level each | -251.4 / -84.6 / +84.6 / +251.2 mV | `benches/driver/driver.py`, tt |
| Level ratio into 100 ohm | at least 0.92 (slow corner) | 0.995 at tt, 0.995 at ss_hot on an earlier netlist | `benches/driver/driver.py` |
| De-emphasis range, largest step | at least 7 dB, at most 1 dB | 8.47 dB, 0.76 dB | `benches/driver/driver.py`, tt |
| Forwarded clock swing at the driver | | 263 mVppd, edges 16.3 ps after the data | `benches/driver/driver.py`, tt |
| TX retime margins, setup / hold | at least 20 / 40 ps (plan) | 58.7 / 56.7 ps at tt, 52.6 / 61.5 ps at ss_hot, over 3 words | `benches/tx_core/tx_core.sp` |
| Slicer threshold step, trim step | 2.5 mV, 3 mV | 2.516 mV, 3.012 mV | `benches/slicer/slicer_bench.py`, tt |
| Slicer clock to q, 5 mV input | | 32.3 ps | `benches/slicer/slicer_bench.py`, tt |
| Receiver data path, pads to word | 0 errors | 0 errors over 96 symbols, at tt and ss_hot | `benches/rx_data/rx_data_bench.py` |
| Delay line range, largest step | at least 40 ps, at most 2.5 ps | 105.7 ps, 1.72 ps (128 codes, two-stage clk_buf) | `benches/delay/run_delay.py`, tt |
| Clock amplitude at clk_buf, quadrature error | 0.3 V (plan), 2 ps (plan) | 543 mVppd, 0.49 ps (two-stage clk_buf, 10 ps edges at the pads) | `benches/delay/run_delay.py`, tt |

![Eye at the slicer input at tt](doc/lane_eye_tt.png)

The eye above comes from the lane bench under `signoff run` at tt (schematic). It overlays two UI around every slicer clock edge of the compared window, with the three thresholds of phase 0 dashed.

The remaining rows of the specification (the slow corners, slicer offset after trim, wake, the model's agreement, the logic and its flow) wait for parts that are not built yet or do not work at those corners. `signoff/pending` lists every row and part not met, with its reason.

## Running it

On a fresh machine with the tools below, the lane runs at the typical corner and prints its figures with

    make lane CORNER=tt

The lane bench (`benches/lane/lane.py`) first characterises the analog path on a deck without the serialiser and deserialiser, measures the clock path's delay per code, and computes the tap, threshold and delay codes. It then runs PRBS7 through the whole lane, starting from the lane's operating point with every storage node held. At tt it takes about 57 CPU minutes on one core.

and the tests run with

    make test

The sign-off runs with `signoff run signoff/lane.toml`. `signoff` is a tool that the project needs, installed on the machine and tested; the project writes none of its checks. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, which CI prints.

The project needs ngspice 45 with OSDI, the ASAP7 PDK under `$PDK_ROOT`, cmake and a C++17 compiler, Python 3.11 with NumPy, and `signoff`. `.ci/run` installs what is missing from Debian's packages and PyPI, builds everything, runs the tests and signs off every configuration in `signoff/`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one leaf block a file, hand-written SPICE with the reason for each device size beside it |
| `circuits/assembly/` | the levels above the leaf blocks (driver line, transmitter core, receiver clock and data paths) |
| `channel/` | the package channel's generator and the generated RLGC ladder |
| `benches/` | testbenches: the lane, the channel, the driver, the delay line, the slicer, the transmitter core and the receiver data path |
| `measure/` | the lane bench's measurements in C++ (PRBS reference, word comparison, eye, energy) with their tests |
| `standins/` | behavioural stand-ins of the assemblies, used only to bring the lane bench up |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design notes, the design review, the channel and the measurements |
| `tests/` | tests, test cases written here (`tests/cases/`) and the list of known misses |
