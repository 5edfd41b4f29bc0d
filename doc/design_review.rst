Design review
=============

The lane's plan was reviewed before any circuit was drawn, by reviewers who had only the specification and the plan. Each finding below was worked by hand on a concrete case, and the plan was changed to carry the fix. A later reading of the plan added findings 14 to 16, a review of the first lane on transistors added findings 17 to 26, and a review of the lane at the corners added findings 27 to 39, and a review of the phase trims' landing added findings 40 to 43. The rows of 35, 36, 38 and 39 follow once their fixes are built. The last column names the test or run that covers a finding, or the key in ``signoff/pending`` under which it waits.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The Gray pair 10 drove the 1-unit leg and launched +1 instead of +3, so half the symbols with msb set came back wrong.
     - high
     - The TX word carries binary level bits (b1 = g1, b0 = g1 xor g0), converted before the serialiser. The lane bench's reference generator makes the same conversion.
     - Driver testbench (four levels, one per bit pair) and the lane's PRBS rows.
   * - 2
     - All serialiser outputs changed together, so one retime capture always fell within 20 ps of a change.
     - high
     - Each driver's stream is launched on its own phase, and each copy is captured two phases ahead of its window.
     - ``tx_core`` testbench (setup and hold margin of every copy): 58.7 / 56.7 ps at tt, 52.6 / 61.5 ps at ss_hot and 62.4 / 53.8 ps at ff_cold, over 288 copies with none wrong. The lane's PRBS rows.
   * - 3
     - Deskew ran with every threshold at zero after trim, so the lsb was always 0 and no error-free code existed.
     - high
     - After trim the outer thresholds are loaded at two thirds of the expected level, deskew runs on the msb bits, then on all bits.
     - The logic testbench's case ``train_from_reset``, and the lane bench's training at every corner.
   * - 4
     - Mismatch drawn from the full instance path gave a slicer different offsets in the block deck and in the lane deck.
     - high
     - The offset key is the device's path below the lane's front end, and every deck uses the same instance names.
     - ``benches/common/test_mismatch.py`` requires identical delvtrand on every device of a slicer netlisted in the offset testbench and in a deck holding ``rx_data`` under the lane's name. Every deck of the lane bench carries the lane's sample, and ngspice prints each device's value back for a check.
   * - 5
     - The forwarded clock passes an interpolator that the data does not, so a nominal quarter period puts the sample 0.4 to 0.75 UI late.
     - medium
     - t_0 is measured on transistors, from the data eye centre at the RX pads to the slicer clock at code 0, through the clock driver, its channel and the RX clock path.
     - Lane bench characterisation run (prints ``t0_ps``), and the PRBS rows run on codes chosen from it.
   * - 6
     - Die B's control ran on the word clock that idle stops, so a wake could never be seen.
     - high
     - Die B's control runs on its own always-on reference clock, with a time-out that sets a failure status.
     - The logic testbench's case ``forwarded_clock_never_returns``, which must end in the failure status with the wake state as its cause.
   * - 7
     - Enabling eight lanes at once dipped the supply by about 150 mV through 0.3 nH and 20 pF.
     - high
     - Per-lane enables, one lane per word clock, and self-correcting slot rings.
     - The wake bench is not built yet: ``wake-bench``.
   * - 8
     - With 63 steps the delay line could not hold 60 ps at ff_cold and 2.2 ps at ss_hot together.
     - high
     - A 7-bit code with thermometer MSBs and switched FinFET-gate loads.
     - The delay testbench over the 128 codes at every corner, and the logic testbench's case ``delay_spans_several_eyes``.
   * - 9
     - The divider's start state rotates the phases by 2 UI, and the self-seeding checker passes either way.
     - medium
     - The generator restarts from a fixed seed on a known word, and the logic finds and undoes the rotation.
     - The logic testbench's cases ``divider_start_state_0`` and ``_1``, ``delay_spans_several_eyes`` and the sleep and wake cases, each of which checks the framing rotation of every lane.
   * - 10
     - A floating 100 ohm load left the driver with 0.09 to 0.13 V at full post-1 code.
     - medium
     - The driver testbench loads each output with 50 ohm to vdd and prints the lowest output at full codes.
     - The driver testbench at every corner prints the lowest output at full codes (225 to 270 mV).
   * - 11
     - The CML divider's stack did not fit under 0.665 V.
     - high
     - Tail-less CML latches with the clock AC-coupled at about vdd/2.
     - Superseded by finding 17's fix, a static CMOS divider behind a CML-to-CMOS stage. The divider testbench at every corner.
   * - 12
     - The supply still rang at about 20 mV while symbols were compared, and faults on lane rows overran CI.
     - medium
     - The lane bench prints the supply ripple over the compared symbols and compares only after the ring has decayed. Faults are aimed at short benches.
     - Lane bench (prints ``ripple_mv``). The driver fault reruns the driver testbench and the logic fault the logic testbench. The fault aimed at the model's wake row waits under ``fault-circuit-model``.
   * - 13
     - A 4 mA clock driver could not reach 0.3 V at clk_buf, and the one-lane deck loaded the spine with one lane.
     - medium
     - A 5 mA clock driver, clk_buf stages to 0.3 V or more at the divider (three stages, because the clock arrives nearly sinusoidal), and seven dummy lane loads on the spine in the lane deck.
     - Delay testbench (clock amplitude at clk_buf) and the lane deck (seven ``rx_lane_load`` instances on the spine).
   * - 14
     - Two sideband wires cannot coordinate training between two separate dies. Die A cannot tell when trim or deskew has ended.
     - high
     - A sideband request from die B (zero, PRBS, restart) with an acknowledge from die A, synchronised on each die. The logic's testbench connects the two halves only through the sideband.
     - The logic testbench, which connects the two dies' tops only through ``sb_req``, ``sb_cmd``, ``sb_ack``, ``wake_req`` and ``link_up``.
   * - 15
     - A 60 ps delay range can hold no complete eye when code 0 falls just inside an eye, so deskew fails on a good lane.
     - medium
     - The delay line aims at 80 ps or more at ff_cold, and the logic's testbench sweeps t_0 over one UI.
     - The logic testbench sweeps t_0 from 0 to 35 ps. The delay line spans 71.6 ps at ff_cold, short of the 80 ps aimed at: ``review-delay-80ps``.
   * - 16
     - One slot phase cannot capture decisions that change 40 ps apart on four phases.
     - high
     - ``rx_retime`` brings all eight decision streams to one common phase before the slot latches.
     - ``rx_data`` testbench and the lane's PRBS rows.
   * - 17
     - The tail-less divider does not toggle at ss_hot or ss_cold, because its clock pair sits at a fixed fraction of vdd and the hold loop's gain falls to 1.1 to 1.4.
     - high
     - A replica-biased CML latch pair with slvt pairs, or CML to CMOS at 12.5 GHz followed by a static CMOS divider.
     - The divider testbench (``benches/divider``) at every corner: it divides from both start states, stays quiet without a clock, and divides from 6 to at least 18 GHz at half of clk_buf's swing. The crossed corners were run once by hand, with the same result. The lane's PRBS rows at every corner.
   * - 18
     - clk_buf's tails are biased straight from the enable, so its swing moves from 474 mVppd at ss_cold to 786 at ff_cold.
     - high
     - Tails from a swing replica (a load resistor against a reference).
     - The divider testbench prints clk_buf's swing at every corner (458 to 576 mVppd), and the delay testbench the amplitude at the divider's input.
   * - 19
     - The driver's replica tail falls into triode at ss_cold, and the main current is 9.27 mA against 12.5 mA.
     - high
     - About 13 uA a fin in the leg switches (or slvt switches), with the loop closed on a replica leg and tail.
     - The driver testbench at every corner prints the main current (12.08 of 12.5 mA at ss_cold), the outer swing and the bias settling (290 to 450 ps), and holds the level ratio and de-emphasis rows. The main current is still 3.4 to 3.9% off its target: ``review-driver-bias``.
   * - 20
     - The delay line spans 434 ps at ss_hot (3.4 ps a step) against 113 ps at ff_cold.
     - high
     - Lighter segment loads or stronger stages, so ss_hot spans at most about 280 ps and ff_cold keeps 65 ps.
     - The delay testbench over the 128 codes at every corner: 71.6 to 78.1 ps of range and at most 0.84 ps a step.
   * - 21
     - The forwarded clock's tails follow the driver's bias, so at ss_cold about 95 mVppd reach the pads.
     - medium
     - Finding 19's fix.
     - The driver testbench's clock swing at every corner (0.95 of tt at ss_cold) and the delay testbench's amplitude at the divider's input.
   * - 22
     - The lane cost about four times its CPU budget, with the whole lane characterised and 4.6 ns spent waiting for the TX bias.
     - medium
     - Characterisation on decks that hold only what each figure needs, a start from the settled operating point, and a short PRBS run.
     - The lane bench prints ``cpu_s``, ``transistor_iterations`` and the PRBS run's own ``prbs_transistor_iterations`` under a goal of 1.2e8 a corner. The characterisation decks hold 1,924 and 1,049 of the lane's 5,878 transistors, and only the PRBS run holds them all. The first lane's PRBS run at tt took 2.2e8 transistor-iterations at a 1 ps largest step, and 2.0e8 with switch holds and breakpoint-free sources. With the corners' circuits the PRBS run took 2.20e8 to 2.30e8 transistor-iterations at tt, ss_cold and ff_cold and the lane bench 53 to 55 CPU minutes, after its operating point was moved from dynamic gmin stepping to source stepping with one hold per storage loop (design failures): ``lane:goals`` and ``review-lane-cpu``.
   * - 23
     - The lane stopped with a time step too small at a die supply node (4.75 ns at tt, gear).
     - high
     - The cause is a step longer than a deciding latch's regeneration time: ngspice's charge tolerance (1e-14 C) is above every node's charge here, so it never shortens the step. The lane runs with a 1 ps largest step.
     - The lane's PRBS runs at every corner run through, at a 1.5 ps largest step and at 1 ps at ff_cold, where a singular matrix at the inner source node of a MOS capacitor in the delay line or phase trim stops the run at 1.5 ps and its cause is not found (CI run on a clean clone of commit b1550f2, ``review-prbs-step-ff``). The partial decks run at every corner with a 1 ps step, and 5 fF at each bench phase input mended a time step too small at ff_cold.
   * - 24
     - With every threshold at zero the receiver shows lsb = t0 xor t2, so the trim loop cannot see one outer slicer alone.
     - medium
     - While one outer slicer is trimmed, the other outer slicer of the phase holds a full-scale threshold.
     - The logic testbench's cases ``outer_trim_lower_alone`` and ``outer_trim_upper_alone``.
   * - 25
     - The threshold DACs start from zero with the lane and settle over several ns through their 100 fF kickback filters, so the outer slicers decided as the middle one and 64 of 128 symbols failed.
     - high
     - The lane starts from its operating point with every static code at its value, so the thresholds stand at their values from t = 0.
     - The lane's PRBS rows, and the lane bench's ``threshold_drift_mv`` and ``dac_settle_mv``: the largest change of any threshold over the compared window, and its largest distance from its value at the operating point (0.53 to 1.15 mV and 0.31 to 0.60 mV at tt, ss_cold and ff_cold, runs by hand at commit b542b0e).
   * - 26
     - Zero mode misses the operating common mode by 53 mV, so a slicer trimmed there carries the offset's common-mode dependence into operation.
     - medium
     - Zero mode at the operating common mode.
     - The offset testbench trims at the lane's common mode (pads at vdd - 0.16 V), and the driver testbench prints zero mode's distance from the data common mode (2.1 to 4.5 mV at the four corners): ``review-zero-mode-cm``.
   * - 27
     - No transistor had junction capacitance, because no device line gave its junction areas and the kit's cards leave the junction section empty. Each driver output carries 5,184 fins of leg drains, so every edge and the driver's own ISI were optimistic.
     - high
     - Every device line gives ``asej``, ``adej``, ``psej`` and ``pdej`` from its fin count, the 27 nm fin pitch and the 33 nm between gates (devices and wire loads). The clock path, the delay line's code and trim lines and the driver's window gates and tails were sized again for the load.
     - ``tests/test_junction_areas.py`` in ``make test``, and every testbench at every corner (CI run on a clean clone).
   * - 28
     - Mismatch skews the four slicer clocks by a sigma of 3.6 ps a phase at ss_hot (worst 14.9 ps over nine seeds), and one lane delay code cannot centre four phases, so training failed at ss_hot and the eye at ss_cold was 16.3 mV.
     - high
     - A 5-bit phase trim per phase and lane on a stage pair of its own at the end of each delay chain (``phase_trim``), preset at mid-code and centred by the logic on each phase's own error count after the common deskew. Five bits, because four cannot give at least 30 ps in steps of at most 2 ps (15 steps of 2 ps are exactly 30 ps). tx_clkfwd's blends at eight times and its window gates at four times their first size.
     - The delay testbench's ``ptrim_range_slow`` and ``ptrim_step`` rows at every corner, the skew testbench's ``skew_residual`` row (lane seed at every corner, seeds 1 to 8 at ss_hot, both divider states, residual after the trim search on a trim table measured on the same deck), and the lane's eye rows at every corner. The forwarded clock's duty error is 1.73 ps sigma at ss_hot over the nine seeds against the 1 ps aimed at. Phase buffers of 12 and 48 fins in tx_clkbuf with the blends, restoring inverters and window gates enlarged brought it to 0.66 ps, but in the whole lane the model's eye then stood 24 to 33 % above the transistors' and the PRBS run's operating point failed at ss_cold, so that sizing is not kept (design failures, ``review-clock-duty``).
   * - 29
     - The divider's start state changes the slicer clocks' skews (at ss_hot, seed 3, by up to 20.6 ps), and the bench's holds did not fix the state, so characterisation and PRBS run could run in different states.
     - high
     - Every deck holds the divider in a stated state (``ck`` and one storage node of each latch) and the lane bench checks the state on the PRBS run's spine edges (``benches/common/divider_state.py``). The logic keeps one set of phase trims per start state, labelled by bit 1 of the framing rotation (the two states sample two symbols apart, so bit 0 does not change), trains the other state after a search of up to eight wakes, and applies the set of the state that framing finds after each wake.
     - The lane bench's ``divider_state``, the skew testbench's ``skew_residual`` row, which takes each state's own trim search, and its ``skew_states`` row. The skew testbench reads the lags over exactly three slicer periods in either state (its first window held two periods in one state and three in the other). The two states differ by 0.42 ps at tt, 0.63 ps at ss_cold and 0.32 ps at ff_cold, and by 2.51 ps at ss_hot against 1.25 ps (runs by hand at commit 4927976, schematic, ``lane:spec:skew_states``). The logic testbench's ``rotation_follows_divider_state`` and the per-state cases, with lags 2.5 ps apart between the states, show each wake taking its own set (model). On the typical input's narrow eye (0.163 UI) these wakes take 85 to 86 word clocks, and the three cases stay as listed misses.
   * - 30
     - The model knew one driver and no neighbours, so its eye was 55.5 mV against the transistors' 16.3 mV at ss_cold (240%).
     - high
     - The pulse deck puts one isolated pulse on each driver and on each neighbour, under the lane deck's instance paths, and the model sums each symbol through its own driver's pulse and the neighbours through their far-end responses, with the neighbour data of the transistor run.
     - The ``model_agreement`` row at every corner, and the lane bench's ``eye_scan_difference_mv``, the largest difference of the two eyes' heights from -10 to +10 ps of sampling offset. The model's t_0 is the mean place of every settled sclk0 edge, because the single edge read first, in the supplies' ring, put the model's clocks up to 5.8 ps off the transistors' and left 1 error and a 4.2 mV eye at ss_cold (design failures).
   * - 31
     - The quadrature rows carried no mismatch, and the CML-to-CMOS converter set the divider's I/Q error (up to 2.72 ps at ss_cold over 21 seeds).
     - high
     - The divider testbench runs the lane's seed and seeds 1 to 8 at every corner, and its ``quadrature_error_ps`` is the worst of them. The converter's first stage is an slvt inverter of 12 fins, and the latches' keepers and outputs and clk_cmos's input inverters are doubled, because runs with mismatch on one part at a time put most of the error there.
     - The ``divider_quadrature`` row at every corner: worst seed 0.77 to 1.19 ps (divider testbench, commit 396b49f).
   * - 32
     - The energy row counted the neighbours' far-end terminations on vddb, about 0.17 of the reported pJ/bit.
     - medium
     - The neighbours' far-end terminations sit on a supply of their own, so the energy row charges only the lane.
     - The ``energy`` row: 0.447 pJ/bit at tt, 0.349 to 0.579 pJ/bit over the corners (CI run on a clean clone of commit 6fd8750).
   * - 33
     - The RX clock spine carried no wire load, so its slew, skew and power were measured nowhere.
     - medium
     - ``rx_clock`` carries one half of the spine per phase as a pi of 40 fF, 500 ohm x rfactor and 40 fF (200 um of M7 at 0.16 um at a 50 um lane pitch), with every lane's load at its far end. The spine drivers have 96 fins behind a fanout-of-four chain.
     - The divider testbench's ``spine_edge_ps`` (28.5 to 46.7 ps, 20 to 80 %), the delay and skew testbenches, which hold the same spine, and the energy row.
   * - 34
     - The main tails left saturation at full tap codes (13.4 % less current at the lowest output at ss_cold), and the de-emphasis range counted the driver's own ISI at code 0.
     - medium
     - Window gates at a fanout of eight and tail units of 24 fins, with the replica mirror's drain lifted by 100 mV. The range is read at full post-1 code against 0 dB.
     - The driver testbench's held deck (tails 21.6 mV above saturation at ss_cold, main current at full taps 0.92 to 0.94 of its value with the taps at zero) and the ``deemphasis_range`` row against 0 dB (7.25 dB at ss_hot, driver testbench, commit c221385).
   * - 37
     - ``wake_into_noise`` ended in a failure status before its check, so it passed for a logic that never raised ``link_up`` after a noisy wake, and no case set a phase skew.
     - medium
     - ``wake_into_noise`` must reach ``link_up`` only after every lane has seen seven clean words, and ``wake_into_heavy_noise`` must never raise it. Cases with the skew testbench's worst lags in each divider state and the lane's own sample, a wake in each state after training in the other, the phase trim registers and a trim beyond its range.
     - The logic testbench, 40 cases and 3 listed misses (model, at commit 555e49c).
   * - 40
     - The PRBS rows compared the slicers' first decisions, and with another mismatch seed at tt a first decision of phase 1 was an error, 0.57 ns into the run.
     - high
     - The RX ring's held token starts in slot 1, so the compared words begin 16 symbols later. The lane bench prints each phase's first slicer clock edge and the first compared sample, and fails when that sample comes less than two slicer periods after any phase's first edge.
     - The PRBS rows at every corner, with the lane bench's ``phaseN_first_edge_ns``, ``first_sample_ns`` and ripple figures (first sample 274 to 277 ps past two periods at every corner, 0 errors over 128 symbols at every corner, CI run on a clean clone of commit 6fd8750).
   * - 41
     - Neither side printed a phase's own eye, so the model's gap at tt could not be located.
     - medium
     - The lane bench prints each phase's eye height and four level means at the trained instant, on transistors and in the model. They showed the model's phases paired with other drivers than the deck's, because t_0 was read modulo one UI. t_0 is now taken over a whole slicer period.
     - The ``model_agreement`` row at every corner, with the per-phase figures beside it (7.7, 18.0, 11.0 and 3.2 % at tt, ss_hot, ss_cold and ff_cold, CI run on a clean clone of commit 6fd8750).
   * - 42
     - The design failures read as a lab notebook, with notes of 60 and 140 lines.
     - low
     - Each note gives the failure, its cause and its fix in a few sentences with the run or commit that shows it.
     - Reading ``doc/design_failures.rst``.
   * - 43
     - Junction capacitance took the divider's window (15 GHz at ss_cold) and the delay line's code and trim lines (93 ps to settle at ss_hot against 60 ps).
     - high
     - An slvt converter stage and larger latches in clk_div, 96-fin spine drivers, and code and trim line drivers sized for the load.
     - ``divider_window_high`` (22 to 30 GHz) and the delay rows at every corner (slowest code line 53.5 ps at ss_hot; divider testbench at commit 396b49f, delay testbench at commit 4346d73).
   * - 44
     - Zero mode carried a copy of the data, 92 to 143 mVpp at rx_term, so trim loops failed or left up to 15 mV.
     - high
     - tx_gate gates both data inputs with zero.
     - ``zero_mode_trim_offset`` at every corner.
