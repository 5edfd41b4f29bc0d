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

The word bits cross over at the circuits. die_a's `tx_word` holds b1 of symbol s at bit 2s+1 and die_b's `rx_word` its msb at bit 2s+1, while tx_core takes b1 on its port w(2s) and rx_des gives the msb on w(2s). Word bit 2s+1 therefore connects to w(2s) and bit 2s to w(2s+1) at both tx_core and rx_des. Wiring bit i to w(i) exchanges -1 and +1 on the line and the msb and lsb at die B.

## Results

Every figure below comes from the schematic (pre-layout transistors in ngspice) or, where the row says so, from the model. Every transistor carries its junction areas and the RX clock spine its wire (`doc/devices.rst`). Unless a row says otherwise, the figures come from the CI run on a clean clone of commit 64870b4 under `signoff run`, which ended SIGNOFF OPEN with every open row on the pending list. `signoff/pending` lists every row and part that is not met, with its reason.

Each phase of the receiver has a 5-bit phase trim at the end of its delay chain, which the logic centres on that phase's own error count after the common deskew. The logic keeps one set of phase trims for each of the divider's two start states and applies the set of the state that framing finds after each wake. The model knows the four drivers' pulses, both neighbours' crosstalk and each phase's lag and trim. The lane trains itself on the model at all four corners and carries PRBS7 on transistors without error over 128 symbols (256 bits) at every corner. A short run proves no low error rate. The compared symbols start about 270 ps after every phase's slicers have decided for two slicer periods, and the lane bench fails when one falls earlier. The model's eye lies within 20% of the transistors' at every corner.

![Eye at the slicer input at tt](doc/lane_eye_tt.png)

![Eye at the slicer input at ss_cold](doc/lane_eye_ss_cold.png)

The eyes above come from the lane bench's PRBS runs at tt and at ss_cold (CI run on a clean clone of commit 64870b4, schematic, drawn by `make plots`). Each overlays two UI around every slicer clock edge of the compared symbols, with the three thresholds of phase 0 dashed.

### Rows of the specification

| Row | Specification | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| PRBS7 errors over at least 127 symbols (lane) | 0 | 0 of 128 | 0 of 128 | 0 of 128 | 0 of 128 |
| Smallest eye height at the slicer input (lane) | at least 30 mVppd, slow corner | 72.7 mV | 64.2 mV | 64.4 mV | 69.8 mV |
| Eye width at the slicer input (lane, stretch) | at least 0.4 UI, slow corner | 0.487 UI | 0.496 UI | 0.506 UI | 0.486 UI |
| Lane energy (lane) | at most 0.8 pJ/bit at typical | 0.449 pJ/bit | 0.351 pJ/bit | 0.434 pJ/bit | 0.580 pJ/bit |
| Level ratio into 100 ohm (driver) | at least 0.92, slow corner | 0.993 | 0.995 | 0.997 | 0.992 |
| De-emphasis range from 0 dB (driver) | at least 7 dB | 7.39 dB | 7.16 dB | 8.29 dB | 7.86 dB |
| Largest de-emphasis step (driver) | at most 1 dB | 0.93 dB | 0.78 dB | 0.84 dB | 0.93 dB |
| Slicer offset after trim on an input of 0 V, 30 seeds (offset) | at most 8 mV | 3.02 mV | 3.16 mV | 2.88 mV | 2.74 mV |
| Slicer offset after the logic's trim on zero mode's input, data running (zero_trim) | at most 8 mV | 3.00 mV | 3.00 mV | 3.00 mV | 3.00 mV |
| Clock delay line range (delay) | at least 40 ps | 71.5 ps | 75.3 ps | 71.8 ps | 71.3 ps |
| Largest delay step over 128 codes (delay) | at most 2.5 ps | 0.65 ps | 0.78 ps | 0.69 ps | 0.63 ps |
| Model against transistors, eye height | within 20% | 6.6% | 3.0% | 4.3% | 2.3% |
| Wake of eight lanes (model) | at most 64 word clocks | 47 word clocks on the model's typical test input (logic bench), but 85 to 86 when the slicer clocks' lags differ by 2.5 ps between the divider's start states (listed misses), no model bench yet | | | |
| Logic bench failures, cases, unknown outputs after reset in Icarus | 0, at least 6, 0 | 0, 40 (3 listed misses), 0 | | | |
| Channel loss, far-end crosstalk, pad capacitance | 6.0 to 6.3 dB, -36 to -32 dB, 150 fF | 6.15 dB, -34.0 dB, 150 fF | | | |

The de-emphasis range is now read at full post-1 code against 0 dB. It used to include the line's own ISI at code 0, which is 0.8 to 2.0 dB.

### Rows of the project's own

| Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Divider window at half of clk_buf's swing (divider) | 10 GHz or lower to 15 GHz or higher | 6 to 30 GHz | 6 to 22 GHz | 6 to 26 GHz | 6 to 30 GHz |
| Quadrature at the spine, worst of the lane's seed and seeds 1 to 8 (divider) | at most 2 ps | 0.84 ps | 1.19 ps | 1.04 ps | 0.77 ps |
| Quadrature of the slicer clocks, lane's seed (delay) | at most 2 ps | 0.13 ps | 0.18 ps | 0.14 ps | 0.11 ps |
| Phase trim range, smallest of the four phases (delay) | at least 30 ps at ss_hot | 31.1 ps | 35.8 ps | 35.1 ps | 26.2 ps |
| Largest phase trim step (delay) | at most 2 ps | 1.30 ps | 1.82 ps | 1.67 ps | 1.01 ps |
| Skew after the phase-trim search, every seed and divider state (skew) | at most 1.6 ps | 0.53 ps | 0.65 ps | 0.40 ps | 0.48 ps |
| Raw skew before the trims (skew) | | 4.80 ps | 8.40 ps | 6.51 ps | 3.07 ps |
| Skew difference between the divider's start states (skew) | at most 1.25 ps | 0.58 ps | 6.53 ps | 0.97 ps | 0.35 ps |
| PRBS run's transistor-iterations (lane) | at most 1.2e8 | 1.169e8 | 1.133e8 | 1.166e8 | 1.736e8 at 1 ps |

The skew testbench runs the lane's seed at every corner and seeds 1 to 8 more at ss_hot, each in both divider start states. At ss_hot the forwarded clock's duty error has a sigma of 2.35 ps over the nine seeds, and the state difference is far above its row (`lane:spec:skew_states`). The lane does not rely on it, because the logic trains one set of phase trims per start state and labels each set by bit 1 of the framing rotation.

### The lane's characterisation, training and PRBS run

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Post-1 and post-2 codes | 8, 1 | 9, 1 | 7, 1 | 6, 2 |
| Delay code and start state 0's phase trims found by the logic | 78; 20, 13, 15, 14 | 52; 23, 13, 17, 15 | 47; 21, 13, 16, 15 | 37; 18, 14, 16, 14 |
| Model eye height (lane 0, start state 0), training time | 67.9 mV, 51,300 word clocks | 66.1 mV, 51,334 | 67.2 mV, 51,264 | 68.2 mV, 51,298 |
| Each phase's own eye, transistors (model) | 78.5 (74.3), 77.9 (84.1), 82.6 (80.6), 79.3 (82.7) mV | 72.8 (74.4), 72.3 (77.8), 72.6 (68.0), 67.1 (74.2) mV | 71.2 (70.7), 67.6 (72.6), 71.2 (79.8), 70.5 (78.2) mV | 73.9 (70.3), 71.8 (84.7), 73.3 (69.8), 73.4 (71.7) mV |
| Mean -3 and +3 levels at the slicer input | -146.4, +142.9 mV | -133.0, +124.2 mV | -129.1, +121.8 mV | -147.1, +143.5 mV |
| First compared sample, and its distance past every phase's first two slicer periods | 1.248 ns, 276 ps | 1.338 ns, 274 ps | 1.294 ns, 274 ps | 1.159 ns, 277 ps |
| Power of both dies, supply ripple over the compared symbols | 22.4 mW, 7.8 mV | 17.5 mW, 7.1 mV | 21.7 mW, 7.0 mV | 29.0 mW, 18.1 mV |
| Forwarded clock's swing at the RX pads | 110.6 mV | 89.1 mV | 100.3 mV | 121.3 mV |
| Largest difference of the eye scans, -10 to +10 ps | 20.8 mV | 9.2 mV | 17.0 mV | 23.0 mV |

The post-cursor codes are the lane bench's own choice from the pulse response that it measures, not a result of training, so TAPS must be written with them before `start`. At the reset value of 0, 0 the lane fails at ss_hot: the eye at the slicer input was closed at every phase and PRBS7 made 33 symbol errors in 172 (run by hand on the schematic before tx_gate's data gates).

The lane bench prints each phase's own eye and level means at the trained instant, on transistors and in the model. They showed that the model's phases had sampled other drivers than the deck's, because t_0 was read modulo one UI, and t_0 is now taken over a whole slicer period. The eye scans give the smallest eye height when every slicer clock moves by a common offset. The neighbours carry the PRBS7 of the logic's seeds for lanes 7 and 1, from the victim's launch time, and their far-end terminations sit on a supply of their own, so the energy row charges only the lane.

![Training of lane 0 on the model at tt](doc/training_tt.png)

The training trace above comes from the lane bench's run at tt in the CI run on a clean clone of commit 64870b4 (model, not transistors), drawn by `make plots`.

### Crossed corners

Each block's shortest testbench ran once by hand at the crossings of tools/crossed_corners.toml, on junction loads. The divider divides at all four, with a window of 6 to 22 GHz at the narrowest (x_ss_hot_rc_low) and a worst seed of 1.15 ps (commit 396b49f). The driver's de-emphasis range is 6.11 dB at x_ff_cold_rc_high, below the specification's 7 dB (commit 2bf2597, `review-deemphasis-margin`), and was 7.34 dB at x_ss_cold_rc_high before tx_gate's data gates (commit c221385). The other benches have not been run at the crossings on junction loads. Before them, the delay line spanned 71.6 to 77.5 ps at the crossings, the slicer offset after trim was 2.74 mV at x_ss_cold_rc_high, and the slicer's threshold and trim steps grew up to 20% above nominal at x_ss_cold_rc_high (`review-dac-step-corners`).

### Cost

The CI run on a clean clone of commit 6138464 took 48 minutes on an 8-core machine and 281.1 CPU minutes (the shell's `times`, children included), against the 200 CPU minutes that a 2-core machine can give it in 120 minutes, so the lane misses that budget on this machine (`review-lane-cpu`). It gave the same figures as the run of commit 64870b4 above, which took 345.6 CPU minutes. The machine ran slower than at the run of commit 6fd8750, which took 172.5. The delay testbench, which holds no changed block, took 7 CPU minutes a corner there, 13 in the run of 64870b4 and 10.7 here, and the same zero-mode trim deck took 7.5 to 11.0 ms a Newton iteration over the day for the same count of iterations. The PRBS run's transistor-iterations rose by 2.3 to 2.6 percent with tx_gate's data gates, to 1.133e8 to 1.169e8 at tt, ss_hot and ss_cold, which meet the project's 1.2e8, and 1.736e8 at ff_cold, which does not (`lane:spec:lane_cost`). In the run of 6138464 the lane bench took 28 to 30 CPU minutes a corner and 38 at ff_cold, whose PRBS run takes a 1 ps largest step, the skew testbench 4 to 5 a corner and 20 at ss_hot, the driver testbench 4, the zero-mode trim testbench 3 to 4 (about 2.3e4 Newton iterations on the driver line and the channel) and the divider testbench 3 to 4. These are CPU times with eight simulations sharing the machine, so the counts of transistor-iterations are the figures to budget by.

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
| `benches/` | testbenches: the lane, the channel, the driver, the divider, the delay line, the slicer clocks' skew, the slicer offset, zero mode's trim offset, the slicer, the transmitter core, the receiver data path and the logic's reset test |
| `measure/` | the lane bench's measurements in C++ (PRBS reference, word comparison, eye, energy) with their tests |
| `standins/` | behavioural stand-ins of the assemblies, used only to bring the lane bench up |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tools/` | the corner header for runs by hand, and the crossed corners |
| `doc/` | design notes, the devices' junctions and the wire loads, the design review, the design failures, the channel, the logic, the model and the measurements |
| `tests/` | tests, test cases written here (`tests/cases/`), deliberate test bugs for the fault checks (`tests/faults/`) and the list of known misses |
