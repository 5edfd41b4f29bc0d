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

Every figure below comes from the schematic (pre-layout transistors in ngspice) or, where the row says so, from the model. Unless a row says otherwise, the figures come from the CI run on a clean clone of commit b1550f2 under `signoff run`, which ended SIGNOFF OPEN with every open row on the pending list. `signoff/pending` lists every row and part that is not met, with its reason.

Each phase of the receiver has a 5-bit phase trim at the end of its delay chain, which the logic centres on that phase's own error count after the common deskew. The logic keeps one set of phase trims for each of the divider's two start states and applies the set of the state that framing finds after each wake. The model knows the four drivers' pulses, both neighbours' crosstalk and each phase's lag and trim. The lane trains itself on the model at all four corners and carries PRBS7 on transistors without error over 128 symbols (256 bits) at every corner. A short run proves no low error rate. The model's eye lies within 20% of the transistors' at ss_hot, ss_cold and ff_cold, and 24.2% above it at tt, where the phase trims of start state 0 leave the transistors' eye at 45.5 mV (`lane:spec:model_agreement`).

![Eye at the slicer input at tt](doc/lane_eye_tt.png)

![Eye at the slicer input at ss_cold](doc/lane_eye_ss_cold.png)

The eyes above come from the lane bench's PRBS runs at tt and at ss_cold, the worst slow corner (CI run on a clean clone of commit b1550f2, schematic, drawn by `benches/lane/plot_eye.py`). Each overlays two UI around every slicer clock edge of the compared symbols, with the three thresholds of phase 0 dashed.

### Rows of the specification

| Row | Specification | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| PRBS7 errors over at least 127 symbols (lane) | 0 | 0 of 128 | 0 of 128 | 0 of 128 | 0 of 128 |
| Smallest eye height at the slicer input (lane) | at least 30 mVppd, slow corner | 45.5 mV | 67.0 mV | 58.9 mV | 63.5 mV |
| Eye width at the slicer input (lane, stretch) | at least 0.4 UI, slow corner | 0.456 UI | 0.441 UI | 0.449 UI | 0.471 UI |
| Lane energy (lane) | at most 0.8 pJ/bit at typical | 0.548 pJ/bit | 0.443 pJ/bit | 0.556 pJ/bit | 0.692 pJ/bit |
| Level ratio into 100 ohm (driver) | at least 0.92, slow corner | 0.995 | 0.993 | 0.996 | 0.996 |
| De-emphasis range (driver) | at least 7 dB | 9.01 dB | 8.85 dB | 8.92 dB | 8.86 dB |
| Largest de-emphasis step (driver) | at most 1 dB | 0.76 dB | 0.79 dB | 0.76 dB | 0.67 dB |
| Slicer offset after trim, 30 seeds (offset) | at most 8 mV | 3.02 mV | 3.02 mV | 3.31 mV | 2.74 mV |
| Clock delay line range (delay) | at least 40 ps | 72.1 ps | 77.6 ps | 72.8 ps | 71.6 ps |
| Largest delay step over 128 codes (delay) | at most 2.5 ps | 0.73 ps | 0.77 ps | 0.69 ps | 0.74 ps |
| Model against transistors, eye height | within 20% | 24.2% | 7.9% | 0.7% | 18.3% |
| Wake of eight lanes (model) | at most 64 word clocks | 47 word clocks on the model's typical test input (logic bench), no model bench yet | | | |
| Logic bench failures, cases, unknown outputs after reset in Icarus | 0, at least 6, 0 | 0, 39 (3 listed misses), 0 | | | |
| Channel loss, far-end crosstalk, pad capacitance | 6.0 to 6.3 dB, -36 to -32 dB, 150 fF | 6.15 dB, -34.0 dB, 150 fF | | | |

### Rows of the project's own

| Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Phase trim range, smallest of the four phases (delay) | at least 30 ps at ss_hot | 32.5 ps | 39.7 ps | 36.9 ps | 27.9 ps |
| Largest phase trim step (delay) | at most 2 ps | 1.23 ps | 1.59 ps | 1.43 ps | 1.24 ps |
| Skew after the phase-trim search, every seed and divider state (skew) | at most 1.6 ps | 0.45 ps | 0.70 ps | 0.63 ps | 0.40 ps |
| Raw skew before the trims (skew) | | 3.12 ps | 5.67 ps | 4.59 ps | 1.88 ps |
| Skew difference between the divider's start states (skew) | at most 1.25 ps | 0.41 ps | 2.54 ps | 0.65 ps | 0.30 ps |
| PRBS run's transistor-iterations (lane) | at most 1.2e8 | 1.11e8 | 1.06e8 | 1.11e8 | 1.62e8 at 1 ps |
| Divider toggles, window at half of clk_buf's swing (divider) | 6 to 15 GHz inside | 6 to 30 GHz | 6 to 26 GHz | 6 to 22 GHz | 6 to 30 GHz |
| Quadrature at the spine, of the slicer clocks (divider, delay) | at most 2 ps | 0.52, 0.25 ps | 1.26, 0.35 ps | 0.53, 0.25 ps | 0.14, 0.23 ps |

The skew testbench runs the lane's seed at every corner and seeds 1 to 8 more at ss_hot, each in both divider start states, and reads every lag over exactly three slicer periods. At ss_hot over the nine seeds the forwarded clock's duty error has a sigma of 1.73 ps and its period alternation 0.74 ps (runs by hand at commit e498adb). A larger TX clock buffer and forwarded-clock interpolator brought the state difference to 1.21 ps at ss_hot but cost the lane its model agreement, so it was not kept (`lane:spec:skew_states`, design failures). The lane does not rely on the state difference, because the logic trains one set of phase trims per start state. It labels each set by bit 1 of the framing rotation, since the two states sample every symbol two UI apart.

### The lane's characterisation, training and PRBS run

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Post-1 and post-2 codes | 6, 2 | 8, 1 | 5, 2 | 5, 2 |
| t_0, lags of sclk0 to sclk3 behind the fitted grid | 17.3 ps; -2.6, 1.8, -0.7, 1.5 ps | 4.5 ps; -4.4, 3.0, -1.2, 2.6 ps | 20.2 ps; -4.0, 2.7, -1.2, 2.4 ps | 15.1 ps; -1.7, 1.1, -0.4, 1.0 ps |
| Delay code and start state 0's phase trims found by the logic | 36; 18, 14, 16, 13 | 55; 19, 15, 17, 14 | 33; 18, 14, 16, 13 | 37; 17, 15, 16, 14 |
| Model eye height (lane 0, start state 0), training time | 56.5 mV, 51,409 word clocks | 72.3 mV, 51,481 | 59.3 mV, 51,373 | 75.1 mV, 51,427 |
| Mean -3 and +3 levels at the slicer input | -150.5, +145.6 mV | -141.4, +138.0 mV | -135.8, +129.1 mV | -149.5, +146.1 mV |
| Power of both dies, supply ripple over the compared symbols | 27.4 mW, 16.9 mV | 22.1 mW, 8.5 mV | 27.8 mW, 15.3 mV | 34.6 mW, 34.6 mV |
| Largest difference of the eye scans, -10 to +10 ps | 21.2 mV | 9.5 mV | 31.0 mV | 28.9 mV |

t_0 is the mean place of every settled sclk0 edge of the pulse deck on the fitted grid. It was read from one edge in the die supplies' ring before, which put the model's clocks up to 5.8 ps off the transistors' and left 1 error and a 4.2 mV eye at ss_cold (design failures). The eye scans give the smallest eye height when every slicer clock moves by a common offset. The model's training takes about 51,400 word clocks, of which about 9,000 go to the search for the other start state and its phase trims.

The PRBS run starts from an operating point with the transmitter's pipeline already filled: the first word sits in the serialiser, both slot rings hold their tokens, and each die's supply carries a bench load of its running current that is taken off as its clocks start, so the run lasts 6.28 ns instead of 8.14 ns and the compared symbols start after the load is off. The supply's ring is smaller but not gone, and at ff_cold the ripple over the compared symbols is 34.6 mV (design failures).

![Training of lane 0 on the model at tt](doc/training_tt.png)

The training trace above comes from `lane_model` at commit 5e441a5 on the tt parameter file of the CI run of commit b5db687 (model, not transistors), drawn by `benches/lane/plot_training.py`.

### Crossed corners

Each block's shortest testbench ran once by hand at the crossings of tools/crossed_corners.toml. The divider divides at all four (window 6 to 18 GHz at the narrowest, x_ss_hot_rc_low). The driver meets its rows at all four, with the main current 6.0% low to 8.6% high. With the phase trims the delay line spans 71.6 to 77.5 ps with steps of at most 0.80 ps, and the phase trims span 27.9 to 39.7 ps with steps of at most 1.58 ps (runs by hand at commit a41349d). The skew testbench's lane seed leaves 0.36 to 0.54 ps after the trim search, with raw skews of 2.27 to 4.86 ps and state differences of 0.33 to 0.80 ps (runs by hand at commit 4927976). The slicer offset after trim is 2.74 mV at x_ss_cold_rc_high. The transmitter's retime margins are 52.6 ps (setup) and 61.5 ps (hold) at x_ss_hot_rc_low and 59.2 and 56.4 ps at x_ff_hot_low_supply, and the receiver data path carries its 96 symbols without error at x_ss_cold_rc_high and x_ff_hot_low_supply. The slicer's threshold step is 2.46 to 3.02 mV and its trim step 2.95 to 3.58 mV over the four crossings, up to 20% above their nominal 2.5 and 3 mV at x_ss_cold_rc_high (slicer testbench).

### Cost

In the CI run on a clean clone of commit b1550f2 the benches printed 249 CPU minutes in all, the divider testbench's ngspice runs report 8 minutes of analysis and the driver fault's runs printed 11.5, so 269 CPU minutes were measured, and the run took 51 minutes on eight cores. The logic testbench, its fault and the build were not measured in that run (the logic testbench took 3.8 CPU minutes in a run by hand). The whole run is therefore above the 200 CPU minutes that a 2-core machine can give it in 120 minutes (`review-lane-cpu`). `.ci/run` now prints the CPU of the whole run, its children included, at its end. The lane bench took 32 to 33 CPU minutes a corner and 41 at ff_cold. Of this, the characterisation took about 12 minutes (pulse deck about 8.5, delay deck about 3, slicer offsets about 1) and the PRBS run 20 (27 at ff_cold, whose run takes a 1 ps largest step). The PRBS run's 1.06e8 to 1.11e8 transistor-iterations meet the project's 1.2e8 at tt, ss_hot and ss_cold, and its 1.62e8 at ff_cold does not (`lane:spec:lane_cost`). The delay testbench took 11 to 12 CPU minutes a corner against the 3 aimed at, the skew testbench 5 a corner and 25 at ss_hot, the offset testbench 3 to 4 and the driver testbench about 3. These CPU times were measured with eight simulations sharing the machine.

## Running it

On a fresh machine with the tools below, the lane runs at one corner and prints its figures with

    make lane CORNER=tt

The lane bench (`benches/lane/lane.py`) characterises the analog path on decks that hold only the blocks each figure needs: the pulse response, t_0 and the forwarded clock's swing from the driver line and the clock path down to the slicers, the clock path's delay at seven codes, and the offsets of the lane's twelve slicers with the lane's mismatch sample. It writes the model's parameter file, lets the logic train the lane on the model, and then runs PRBS7 through the whole lane on transistors with the codes that the logic found, starting from the lane's operating point with one node of every storage loop held. Every device carries its threshold offset, drawn from the lane's seed and the device's path.

The tests run with

    make test

which also builds the model and the logic bench (`make model`). `make lint` runs Verilator's lint on both dies' logic.

The committed figures are drawn again from run folders with

    make plots RUN_NAME="CI run on a clean clone of commit ..."

It reads the lane bench's folders at tt and ss_cold from `RUN/tt` and `RUN/ss_cold` (RUN is `build/lane`, where `make lane` leaves them) or from `LANE_TT` and `LANE_SS_COLD`, for example a CI run's lane folders, and fails if a wave table, code file, figure file, eye window or the training trace is missing. RUN_NAME names the run in every caption. The target installs matplotlib with pip when Python cannot import it, and CI draws nothing.

| Figure | Script | Source |
|---|---|---|
| `doc/lane_eye_tt.png`, `doc/lane_eye_ss_cold.png` | `benches/lane/plot_eye.py` | lane run at the corner, schematic |
| `doc/training_tt.png` | `benches/lane/plot_training.py` | training trace of the lane run at tt, model |
| `doc/channel_loss.png` | `channel/plot_loss.py` | its own AC sweep of `channel/channel.sp`, named by commit |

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
| `benches/` | testbenches: the lane, the channel, the driver, the divider, the delay line, the slicer clocks' skew, the slicer offset, the slicer, the transmitter core, the receiver data path and the logic's reset test |
| `measure/` | the lane bench's measurements in C++ (PRBS reference, word comparison, eye, energy) with their tests |
| `standins/` | behavioural stand-ins of the assemblies, used only to bring the lane bench up |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tools/` | the corner header for runs by hand, and the crossed corners |
| `doc/` | design notes, the devices' junctions and the wire loads, the design review, the design failures, the channel, the logic, the model and the measurements |
| `tests/` | tests, test cases written here (`tests/cases/`), deliberate test bugs for the fault checks (`tests/faults/`) and the list of known misses |
