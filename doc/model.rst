Lane model
==========

The model runs the eight lanes symbol by symbol around the logic itself. Both dies' tops (``die_a`` and ``die_b``) are compiled by Verilator from ``rtl/`` and clocked by a C++ event loop, and the analog path between them is reduced to a pulse response, a sampling instant and three comparisons per symbol. Every analog figure comes from a parameter file, so the same program serves the lane bench at each corner and the logic bench with a fixed test input.

Line and slicers
----------------

Each word that ``die_a`` launches puts 32 symbols on its lane's line. Symbol k carries the level a_k that the binary level bits select (``levels`` in the parameter file). It carries zero while the lane's driver is in zero mode or not yet settled. Symbol 0 is the first symbol of the first word after reset, and symbol k leaves on driver k mod 4, so each driver's own timing and amplitude reach exactly the symbols it sends. The differential input of a lane's slicers is

.. code-block:: text

   y(t) = sum_k a_k p_(k mod 4)(t - kT) + sum_j sum_k b_jk x_j(t - kT)

where T is ``ui_s``, p_d is the pulse response of driver d per level unit (``pulses``), b_jk are the symbols of neighbour j and x_j its far-end crosstalk response at the victim's slicer input. The neighbours of lane l are lanes l-1 and l+1 taken modulo 8, so every lane sees two aggressors as the lane under test does. Responses are interpolated linearly between their samples and are zero outside them.

The peak of driver 0's pulse (its sample of largest magnitude, at t_peak) marks the eye centre of a symbol. Received slot n is sampled by phase p = n mod 4 at

.. code-block:: text

   t_s(n) = (n + L + 2 d) T + t_peak + t_0 + delay(code) - delay(0)
            + skew(d, p) + trim(ptrim_p) - trim(16)

with L = 13 symbols of fixed line latency, d the divider's start state (0 or 1), skew(d, p) the lag of sclk<p>'s sampling instant behind its nominal instant in state d (``phase_skew_s``), and trim(c) the delay of the phase trim at code c (``phase_trim_s``). ``ptrim_p`` is phase p's trim code as ``die_b`` drives it. At the preset code 16 the trim adds nothing, so the characterised lags hold as measured. A delay code that moves the sample by whole unit intervals therefore samples a later symbol, as the transistor line does. Which driver's symbols each phase samples follows from t_0 taken over a whole slicer period (0 to 160 ps), so t_0 can exceed a unit interval. Taken within one unit interval, it had the model's phases sample other drivers than the transistor lane's phases do, one symbol off at tt and two at ss_cold, and the phase trims were trained against the wrong drivers' pulses. The divider state is drawn from the parameter file's seed each time the RX word clock starts, so every wake may rotate the phases by 2 UI and change the four lags.

Slot n is decided by the three slicers of phase n mod 4. Slicer k decides ``y(t_s) > thr + offset + trim``, with ``thr`` and ``trim`` from ``die_b``'s codes and ``offset`` from the parameter file. Gaussian jitter (``jitter_s``) is added to t_s and Gaussian noise (``noise_v``) to y, drawn from the same seed. The decoder gives msb = t1 and lsb = t0 xor t2, and 32 decisions form ``rx_word`` with symbol s at bits [2s+1:2s].

Both DACs use two's complement codes, and a higher code raises the threshold:

========= ====== ============== ==========================
Code      Bits   Step           Range
========= ====== ============== ==========================
``thr``   7      ``thr_lsb_v``  -64 to +63 steps
``trim``  6      ``trim_lsb_v`` -32 to +31 steps
========= ====== ============== ==========================

Clocks and enables
------------------

``wclk_tx`` runs at 781.25 MHz throughout. ``ref_clk_b`` runs ``ref_clock_ppm`` away from it with a start phase drawn from the seed, so the two dies are asynchronous. ``wclk_rx`` follows ``wclk_tx`` 400 ps late and runs only while the forwarded clock reaches die B. Received word w is built from the slots of word w - 3, which the transmitter has sent by then.

Enables take effect after the settling times of the parameter file, counted in word clocks:

===================== =================================================================
Path                  Running when
===================== =================================================================
die A bias            ``bias_en`` high for more than ``bias_words``
driver of lane l      die A bias settled and ``tx_en[l]`` high for more than ``driver_words``
forwarded clock       die A bias settled and ``clk_en`` high
``wclk_rx``           forwarded clock present, die B bias settled, ``clkpath_en`` high for more than ``clock_path_words``
slicers of lane l     ``wclk_rx`` running and ``rx_en[l]`` high for more than ``lane_rx_words``
===================== =================================================================

A lane whose slicers are not running delivers all-zero words. Idle stops ``wclk_rx`` when the forwarded clock or the clock path is turned off. A test can hold the forwarded clock off for good.

Every flop starts from a random state drawn from the seed, and the resets are taken low with a falling edge, so the asynchronous resets act in a clock domain that is not yet running.

After reset the model writes ``die_b``'s ``LEVEL`` register as the host would, with the +3 level at the pulse peak in threshold steps (``levels`` times the four drivers' mean response at driver 0's peak over ``thr_lsb_v``, rounded and held within 1 to 127). The reset value (60) fits only a pulse peak near 50 mV. With a lower peak, the loaded outer thresholds and the reference of the threshold sweep sit at the edge of the outer eyes.

The model checks its own traffic. For every slot it compares the decided Gray pair with the level of the symbol nearest the sampling instant. Symbols sent in zero mode or by an unsettled driver are not compared.

Parameter file
--------------

The parameter file is JSON. Every field below is required and no other field is accepted. A missing, misspelt or mistyped field, a list of the wrong length, levels, delays or phase trims out of order, a neighbour shift that is not a whole number and a file that cannot be read all stop the program with a message on stderr and exit status 1.

=========================== ============ ========================================================================================================================================================================================================
Field                       Unit         Meaning
=========================== ============ ========================================================================================================================================================================================================
``source``                  text         where the figures come from
``ui_s``                    s            unit interval
``pulses``                  list of four p_d(t) of drivers 0 to 3 per level unit, each an object of ``start_s``, ``step_s`` and ``values_v`` (at least two samples, not all zero); all four on the time axis of the symbol that each driver sends
``crosstalk``               list of two  x_j(t) of the lower and the upper neighbour at the victim's slicer input, in the same form, on the time axis of the neighbour's symbol as the lane deck launches it; all-zero values give no crosstalk
``neighbour_shift_symbols`` list of two  whole numbers of symbols by which the lower and the upper neighbour's sequence leads the lane's own, in the eye that is compared with a transistor run
``levels``                  list of four a_k of levels -3, -1, +1, +3, in units of p_d; rising
``thr_lsb_v``               V            threshold DAC step
``trim_lsb_v``              V            trim DAC step
``offsets_v``               8 x 12 V     slicer offsets, lane by lane; slicer 3p+k is slicer k of phase p (0 lower, 1 middle, 2 upper); lane 0 is the lane deck's own mismatch sample
``delay_s``                 128 s        delay of the RX clock path at each code, not falling; only differences to code 0 are used
``t0_s``                    s            data eye centre at the RX pads to the slicer clock at code 0, within 0 to 160 ps: sclk0's grid instant after the pulse peak of a symbol of driver 0, less L unit intervals
``phase_skew_s``            2 x 4 s      lag of sclk<p>'s sampling instant behind its nominal instant, divider state 0 first, each within half a UI
``phase_trim_s``            32 s         delay of the phase trim at each code relative to code 0; not falling, first 0, each below two UI
``noise_v``                 V            Gaussian noise at the slicer input, one sigma
``jitter_s``                s            Gaussian jitter of the sampling instant, one sigma
``ref_clock_ppm``           ppm          frequency offset of ``ref_clk_b`` from ``wclk_tx``, within +-1000
``seed``                    integer      seed of the noise, the jitter, the divider draws, the clock phase and the flops' start state
``wake``                    object       settling times in word clocks: ``bias_words``, ``clock_path_words``, ``lane_rx_words``, ``driver_words``
=========================== ============ ========================================================================================================================================================================================================

The lane bench writes this file into its run folder at each corner, with the pulse responses at the tap codes that the PRBS run uses.

Test input
----------

``tests/cases/model/typical.json`` serves the logic bench. Its analog figures are typed from the first lane's run of the lane bench at tt on the schematic (CI run of commit e6aacde): cursors of 51.1 mV (h0), 8.85 mV (h1), 2.97 mV (h2) and 0.87 mV (h-1) per level unit, t_0 of 2.72 ps, delays of 30.0, 58.9, 85.3 and 107.6 ps at codes 32, 64, 96 and 127 of the first cut's line, a 2.5 mV threshold step and a 3 mV trim step. That run found its outer thresholds at +-101.9 mV, which is 2/3 of the +3 level (3 h0) as the levels here assume.

Some of the file is not from that run, and the model's figures from it must be read with that in mind:

- The pulse holds the cursors only, 40 ps apart, so the model sees a pulse made of straight lines between them, and its eye (0.163 UI) is narrower than a smooth pulse would give.
- The cursors were characterised with the post-cursor taps off, while the PRBS run used post-1 code 6 and post-2 code 1. The model's eye from this file (25.5 mV) therefore shows the unequalised channel and is not comparable with the transistor lane's eye at its taps.
- The delay between the four simulated codes is interpolated linearly, from 0 at code 0.
- The offsets are a fixed-seed Gaussian draw of 12.5 mV sigma (an nfin = 8 input pair at 25 mV for one fin), not transistor samples.
- The four drivers share the one pulse.
- Noise and jitter are zero, and there is no crosstalk. The neighbour shifts are the lane deck's (41 and 83 symbols), so they matter only once crosstalk is given.
- The four slicer clocks stand in quadrature in both divider states.
- The phase trim steps by exactly 1 ps a code (31 ps over its range, just above the 30 ps it must span at ss_hot), not a bench result.
- The settling times (2, 10, 1 and 1 word clocks) are the wake budget's, not a wake bench result.

``tests/cases/model/smooth_pulse.json`` is the same file with a smooth, equalised pulse in place of the cursors on all four drivers: the lane bench's pulse response at tt on the schematic (peak 39.2 mV at 404 ps, cursors under 0.5 mV), from 120 ps before its peak to 200 ps after it in 2 ps steps. Its outer eyes end a few threshold codes from the thresholds that ``LEVEL``'s reset value gives, and its eye edges fail on a few patterns only.

Programs
--------

``make model`` builds the model into ``build/model/``. ``make test`` runs its unit tests with ctest.

``lane_model --params FILE --train [--trace CSV] [--eye-scan CSV] [--wake]`` resets both dies, writes ``LEVEL``, asserts ``start`` and runs until ``link_up`` or the failure status, for at most 400,000 ``ref_clk_b`` cycles. After ``link_up`` it checks 64 words of error-free traffic on every lane. It then prints:

=================================== ==================================================================
Figure                              Meaning
=================================== ==================================================================
``model.train_words``               ``ref_clk_b`` cycles from ``start`` to the end of training
``code.trim_P_K``                   lane 0's trim code of slicer K of phase P, as ``die_b`` drives it
``code.thr_P_K``                    lane 0's threshold code, same naming
``code.delay``                      lane 0's delay code
``code.ptrim_stateD_P``             lane 0's phase trim code of phase P in divider state D, from the set in use and the set kept for the other state
``model.other_state_trained``       1 when training reached the other start state and centred its trims, 0 when that state's set is a copy
``model.state_tries``               wakes that the search for the other start state made
``model.divider_state``             the divider state that the link was in at the end of training
``model.eye_height_mv``             smallest of the three eye heights of lane 0 in divider state 0, noise-free
``model.eye_width_ui``              smallest of the three eye widths of lane 0 in divider state 0, noise-free
``model.phaseP_eye_height_mv``      smallest of the three heights of phase P's own eye, from phase P's samples alone at its trained instant
``model.phaseP_mean_m3_mv``         mean slicer input of level -3 at phase P, likewise ``_m1``, ``_p1``, ``_p3``
``model.phase_eye_height_min_mv``   smallest of the four phases' own eyes
``model.phase_eye_worst``           the phase of that eye, the first of equals
``model.wake_link_up_words``        with ``--wake``: word clocks from the wake request to ``link_up``
``model.wake_words``                with ``--wake``: word clocks from the wake request to ``link_up`` and error-free traffic on all eight lanes, whichever is later
=================================== ==================================================================

The eye is measured as the transistor lane's eye measurement defines it. Lane 0 carries three periods of PRBS7. Its lower neighbour carries the same sequence advanced by the first of ``neighbour_shift_symbols`` and its upper neighbour by the second, as in the transistor run. The lane deck sends on each neighbour the PRBS7 of die A's seed for lane 7 (lower) and lane 1 (upper), repeating every 127 symbols, so lane 7's symbol k is lane 0's symbol k + 69 and lane 1's is symbol k + 15. The eye is taken in divider state 0 with state 0's phase trims, because the transistor decks run in that state, and every phase samples at its own instant t_s with the trained delay code and those trims. Each slot is credited with the symbol nearest its phase's instant, so that the middle period's 127 symbols are sampled once each. The samples are grouped by the level sent, and each eye height is the lowest sample of the upper level less the highest sample of the lower level, negative where the eye is closed. Each phase's own eye is formed in the same way from the samples of that phase alone, at its trained instant without a shift. The width is the span of sampling shifts, within half a unit interval either side in 0.5 ps steps, over which that height stays positive.

With ``--eye-scan``, the program writes a CSV file with the header ``offset_ps,height_mv`` and one row for each offset from -10 to +10 ps in 1 ps steps. The height is the smallest of lane 0's three eye heights when every phase's instant is moved by the same offset, each slot still credited with the symbol of its trained instant. The row at offset 0 equals ``model.eye_height_mv``.

For ``--wake``, the trained link is put into idle with ``sleep``, left there for 200 cycles and woken by releasing ``sleep``. The trace lists, for every ``ref_clk_b`` cycle, the sequencer state, the lane 0 code that changed last (a delay, threshold, trim or phase trim code) and its value, and the model's own error count of lane 0's last received word.

``lane_model`` exits with status 1 when training ends in the failure status or times out, when the traffic after training or wake has an error, when the scan file cannot be written, and on any fault of the parameter file.

Logic bench
-----------

``logic_bench --params FILE`` runs the cases below on the given parameters and prints one line per case (its name, then ``pass`` or ``FAIL`` with the reasons), then ``failures = N``, ``cases = N`` and ``listed_misses = N``. A listed miss is a case that fails today and stays in: it runs and prints ``MISS (listed)`` with its reasons, and it counts in ``listed_misses`` instead of ``failures``. Sign-off runs it as the command bench ``logic`` through ``model/logic_bench.sh``, which builds the model, runs the bench on ``tests/cases/model/typical.json`` and then the Icarus reset test, so that ``logic.failures``, ``logic.cases`` and ``logic.unknown_outputs`` come from the one bench. The bench exits with status 2 when it cannot read its parameters.

Each case starts both dies from reset with random flop states. A case that trains must reach ``link_up`` without the failure status and then pass 64 words of the model's own traffic check on all eight lanes. Unless noted, it must also leave every slicer's offset plus trim within one trim step, and framing must report for every lane the rotation that puts line symbol 0 of a transmitted word first (read from register 0x08 + lane).

============================================================= ============================================================
Case                                                          Must
============================================================= ============================================================
``train_from_reset``                                          train from the reset codes
``trim_beyond_range_high``                                    with +120 mV on one slicer of lane 3, end in the failure status with cause 2 (trim) and lane 3 alone failed
``trim_beyond_range_low``                                     the same with -110 mV on lane 6
``forwarded_clock_never_returns``                             with the forwarded clock held off, end in the failure status with cause 1 (wake)
``divider_start_state_0``, ``_1``                             train with the divider's start state forced
``t0_0ps`` to ``t0_35ps``                                     train with t_0 at 0 to 35 ps in 5 ps steps
``sleep_and_wake_divider_0``, ``_1``                          train with the divider held in one state, so that the search for the other state ends with the copy after 8 tries (status bit 19 set), then go idle and wake: codes kept over idle, one new start of ``wclk_rx``, ``link_up`` and error-free traffic within 64 word clocks
``wake_in_divider_1_after_training_in_0``                     the same on the typical input with its post-cursors halved (an eye of about 0.32 UI), the lane's skew sample in state 0 and every lag moved by 1.25 ps in state 1, waking into the state that training never reached
``wake_in_divider_0_after_training_in_1``                     the reverse
``rotation_follows_divider_state``                            train, then wake three times into each state: each lane's rotation the same in every wake into one state and 2 symbols apart between the states, and the label of the set in use (LANE bit 15) equal to rotation bit 1
``trims_per_state_halved_post_cursors_trained_in_0``, ``_1``  on the typical input with its post-cursors halved, with the lane's skew sample in state 0 and every lag moved by 2.5 ps in state 1 (signs alternating over the phases), train in one state while the search's first two wakes come up in it again and the third in the other: the other state trained after 3 tries, ``STATE_SEARCH`` reading its limit of 8 and each lane's trained label opposite to the label in use, the two sets different, every phase centred in its own eye at the end of training and after a wake into each state, the other codes kept, and each wake within 64 word clocks
``other_state_never_reached_halved_post_cursors``             on the typical input with its post-cursors halved and the same lags, the divider held in state 0 and 3 tries written to ``STATE_SEARCH``: status bit 19 set, 3 tries, ``STATE_SEARCH`` reading its limit of 3 and each lane's trained label equal to the label in use, the copy in both sets, and a wake into state 1 that drives the copy
``state_search_off``                                          with 0 written to ``STATE_SEARCH``, train without a wake: status bit 19 set, 0 tries and the copy in both sets
``trims_per_state_trained_in_0``, ``_1``                      listed miss: the same as ``trims_per_state_halved_post_cursors_trained_in_0`` on the typical input's own eye (0.163 UI); each wake takes 85 to 86 word clocks, because the marker is lost to the previous state's set and found only with the retry
``other_state_never_reached``                                 listed miss: the same as ``other_state_never_reached_halved_post_cursors`` on the typical input's own eye, where the copy, 2.5 ps from state 1's lags, leaves too many errors for the marker and the wake ends in the framing time-out
``wake_into_noise``                                           train, go idle and wake with 10 mV of noise added; if ``link_up`` rises, every lane must have received at least 7 error-free words in a row before it (8 less one, because the logic checks rotated words that straddle two received words)
``wake_into_heavy_noise``                                     the same with 15 mV of noise, which leaves errors in most words: ``link_up`` must stay low and framing must end in the failure status with the lanes named
``delay_spans_several_eyes``                                  with a 1.6 ps step (203 ps over the line) and the post-cursors cancelled, for every lane take the delay code within one code of the centre of the error-free run nearest code 64; the runs are found by replaying the lane's last 508 symbols at every code with its final thresholds and trims
``outer_trim_lower_alone``                                    with +47 mV on the lower slicer of lane 5 phase 1 and -21 mV on its upper slicer, hold the upper threshold at full scale whenever the lower trim steps, and end both trims within one step
``outer_trim_upper_alone``                                    the same for the upper slicer of lane 2 phase 3 (-62 mV, lower +18 mV)
``smooth_pulse``                                              on ``smooth_pulse.json`` from the folder of the given file, train, and put every outer threshold code within a quarter of its eye height (``lane_eye`` at the trained delay code) of the midpoint of its two levels
``skew_worst_seed_divider_0``, ``_1``                         with the skew testbench's worst seed at ss_hot in both states, train with the divider held in each: every phase within two trim steps of the centre of its own eye, and each lag plus its trim within two steps of the phases' mean
``skew_lane_sample``                                          the same with the lane's own skew sample
``skew_none``                                                 the same with the four slicer clocks in quadrature
``phase_trim_beyond_range``                                   with a trim of 3.1 ps over its range and sclk3 12 ps late, end in the failure status with cause 11 (phase trims) on every lane
``phase_trim_registers``                                      the trims in use read back as trained, and a write to lane 3 read back and driven on lane 3 alone
``smooth_pulse_in_noise``                                     the same as ``smooth_pulse`` with 1 mV of noise, 0.5 ps of jitter, zero offsets and a 0.87 ps delay step from t_0 = 7.07 ps, for seeds 1 to 8
``marker_on_unequal_drivers``                                 on ``unequal_drivers.json`` from the folder of the given file (the lane bench's parameters at ss_cold), train, then go idle and wake into each start state: ``link_up``, the rotation of every lane and error-free traffic after training and after each wake
============================================================= ============================================================

Results
-------

All figures here come from the model, on ``tests/cases/model/typical.json`` unless the row says otherwise, not from transistors. Training and wake are counted in ``ref_clk_b`` cycles (word clocks). The logic testbench was run by hand at commit 555e49c, and ``lane_model`` at commit 5e441a5, whose link model is the same and whose logic differs only in the marker's comparison.

======================================= ========== ================================================================
Figure                                  Value      Run
======================================= ========== ================================================================
``logic.failures``                      0          ``model/logic_bench.sh``
``logic.cases``                         40         same run, 3 of them listed misses
``logic.unknown_outputs``               0          same run (Icarus reset test)
training, ``start`` to ``link_up``      51,247     ``lane_model --train --wake``
search for the other start state        3 wakes    same run, other state reached
wake request to error-free traffic      47         same run (``link_up`` at 47)
lane 0 eye height, noise-free           27.6 mV    same run, divider state 0, delay code 39
lane 0 eye width, noise-free            0.163 UI   same run
======================================= ========== ================================================================

No rate is given, because the test input has neither noise nor jitter, and the 10 mV of the wake case serve only to make errors.

.. figure:: training_tt.png

   Training of lane 0 at tt (model, not transistors), from ``lane_model --train --trace`` on the parameter file that the lane bench wrote at tt in the CI run of commit b5db687, whose circuits are those of commit 4927976, run by hand with the logic of commit 5e441a5.

In that run training took 51,409 cycles. It ran in divider state 1, and the first wake of the search reached state 0, where the phase trims were centred again from cycle 42,205 of the trace. State 0's set (18, 14, 16, 13) differs from state 1's (17, 13, 16, 14) by one code on three phases, although the file gives both states the same lags, because the two states sample every symbol 2 UI apart, so each phase samples the symbols of another of the four drivers. In state 0 with its own set the model's eye is 56.5 mV and 0.535 UI.

Agreement with the transistor lane
----------------------------------

The lane bench prints each phase's own eye and level means at the trained instant from the transistor run and from the model, beside the common eye. In the lane bench's run by hand at tt at commit f860a9e, the transistor lane carried 128 symbols without error, and the eyes in mV were as follows (schematic and model, noise-free).

============ ======== ======== ======== ======== ===========
Eye          Phase 0  Phase 1  Phase 2  Phase 3  Common eye
============ ======== ======== ======== ======== ===========
schematic    78.3     78.5     79.6     82.3     71.4
model        72.7     82.4     81.5     84.7     67.3
============ ======== ======== ======== ======== ===========

The model's common eye was 5.8% from the transistors'. Its level means lie within 6 mV of the transistors' at every phase and level. Fitted over the 128 compared symbols, the samples differ from the model's by a common offset of -2.7 mV, which moves no eye, a compression of the outer levels of about 1 mV, a tail of up to 0.4 mV per level unit and symbol from 4 to 40 symbols back, which the model's 11-UI pulses leave out, and 2.9 mV rms that follows no neighbouring symbol. At ss_cold on the same circuits the logic did not finish training on the model, so the lane bench stopped before its PRBS run. Framing timed out on lane 4 after the wake into the divider's other start state, and every error the model counted on that lane during the framing lay in the restart marker, none in the PRBS. The four drivers' pulses at ss_cold peak at 31.5 to 39.7 mV, the outer thresholds are centred in the state that training runs in, and in the other state each phase samples another driver. The marker's 32 symbols at -3 settled at -81.0 mV at phase 0, 0.2 mV below its lower threshold of -80.8 mV and 7.7 mV above the highest PRBS sample at -3 there (a probe of the slicer input in the model, run by hand at commit 32842be). The neighbours send their own marker at the same time and, by the sums of their crosstalk responses (about -1.8 mV per level unit from the lower neighbour and +0.6 mV from the upper), raise the run by about 3.5 mV. With the crosstalk set to zero the logic trained. The marker is now matched on its msb bits (see Logic, Data), and on the same parameter file (``tests/cases/model/unequal_drivers.json``) the logic trained in 51,264 cycles to delay code 39, with a lane 0 eye of 40.1 mV and 0.529 UI in state 0, and woke in 47 (model, ``lane_model --train --wake`` run by hand at commit 555e49c, noise 1 mV and jitter 0.5 ps as the file gives them).

An isolated pulse with the taps on, taken in place of the pulses with the taps added linearly, raised the model's eye at tt from 65.2 to 72.4 mV against the transistors' 58.2 mV (runs by hand at commit 332ff70, before the driver's window gates and tail units changed). Pulses fitted by least squares to a PRBS7 burst in the pulse deck with the taps on held a pre-cursor of 5 to 7 mV that the lane itself did not show, so neither is used.
