Design review
=============

The lane's plan was reviewed before any circuit was drawn, by reviewers who had only the specification and the plan. Each finding below was worked by hand on a concrete case, and the plan was changed to carry the fix. A later reading of the plan added findings 14 to 16, and a review of the first lane on transistors added findings 17 to 26. The last column names the test or run that covers a finding, or the key in ``signoff/pending`` under which it waits.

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
     - ``tx_core`` testbench (setup and hold margin of every copy at typical) and the lane's PRBS rows. The slow and fast corners wait under ``review-tx-retime-corners``.
   * - 3
     - Deskew ran with every threshold at zero after trim, so the lsb was always 0 and no error-free code existed.
     - high
     - After trim the outer thresholds are loaded at two thirds of the expected level, deskew runs on the msb bits, then on all bits.
     - The logic is not built yet: ``logic``.
   * - 4
     - Mismatch drawn from the full instance path gave a slicer different offsets in the block deck and in the lane deck.
     - high
     - The offset key is the device's path below the lane's front end, and every deck uses the same instance names.
     - Mismatch is not carried yet: ``mismatch-lane``.
   * - 5
     - The forwarded clock passes an interpolator that the data does not, so a nominal quarter period puts the sample 0.4 to 0.75 UI late.
     - medium
     - t_0 is measured on transistors, from the data eye centre at the RX pads to the slicer clock at code 0, through the clock driver, its channel and the RX clock path.
     - Lane bench characterisation run (prints ``t0_ps``), and the PRBS rows run on codes chosen from it.
   * - 6
     - Die B's control ran on the word clock that idle stops, so a wake could never be seen.
     - high
     - Die B's control runs on its own always-on reference clock, with a time-out that sets a failure status.
     - The logic is not built yet: ``logic``.
   * - 7
     - Enabling eight lanes at once dipped the supply by about 150 mV through 0.3 nH and 20 pF.
     - high
     - Per-lane enables, one lane per word clock, and self-correcting slot rings.
     - The wake bench is not built yet: ``wake-bench``.
   * - 8
     - With 63 steps the delay line could not hold 60 ps at ff_cold and 2.2 ps at ss_hot together.
     - high
     - A 7-bit code with thermometer MSBs and switched FinFET-gate loads.
     - Delay testbench at typical. The delay rows over corners wait under ``lane:spec:delay_range`` and ``lane:spec:delay_step``.
   * - 9
     - The divider's start state rotates the phases by 2 UI, and the self-seeding checker passes either way.
     - medium
     - The generator restarts from a fixed seed on a known word, and the logic finds and undoes the rotation.
     - The lane bench finds the rotation of the received words. Framing in logic waits under ``logic``.
   * - 10
     - A floating 100 ohm load left the driver with 0.09 to 0.13 V at full post-1 code.
     - medium
     - The driver testbench loads each output with 50 ohm to vdd and prints the lowest output at full codes.
     - Driver testbench at typical. The slow corners wait under ``lane:spec:level_ratio``.
   * - 11
     - The CML divider's stack did not fit under 0.665 V.
     - high
     - Tail-less CML latches with the clock AC-coupled at about vdd/2.
     - Delay testbench at typical, and the lane at typical. The slow corners wait under ``lane:spec:delay_range``.
   * - 12
     - The supply still rang at about 20 mV while symbols were compared, and faults on lane rows overran CI.
     - medium
     - The lane bench prints the supply ripple over the compared symbols and compares only after the ring has decayed. Faults are aimed at short benches.
     - Lane bench (prints ``ripple_mv``). The faults are not built yet: ``fault-circuit``, ``fault-circuit-model``.
   * - 13
     - A 4 mA clock driver could not reach 0.3 V at clk_buf, and the one-lane deck loaded the spine with one lane.
     - medium
     - A 5 mA clock driver, clk_buf stages to 0.3 V or more at the divider (three stages, because the clock arrives nearly sinusoidal), and seven dummy lane loads on the spine in the lane deck.
     - Delay testbench (clock amplitude at clk_buf) and the lane deck (seven ``rx_lane_load`` instances on the spine).
   * - 14
     - Two sideband wires cannot coordinate training between two separate dies. Die A cannot tell when trim or deskew has ended.
     - high
     - A sideband request from die B (zero, PRBS, restart) with an acknowledge from die A, synchronised on each die. The logic's testbench connects the two halves only through the sideband.
     - The logic is not built yet: ``logic-sideband``.
   * - 15
     - A 60 ps delay range can hold no complete eye when code 0 falls just inside an eye, so deskew fails on a good lane.
     - medium
     - The delay line aims at 80 ps or more at ff_cold, and the logic's testbench sweeps t_0 over one UI.
     - Delay testbench at typical. ff_cold waits under ``review-delay-80ps``.
   * - 16
     - One slot phase cannot capture decisions that change 40 ps apart on four phases.
     - high
     - ``rx_retime`` brings all eight decision streams to one common phase before the slot latches.
     - ``rx_data`` testbench and the lane's PRBS rows.
   * - 17
     - The tail-less divider does not toggle at ss_hot or ss_cold, because its clock pair sits at a fixed fraction of vdd and the hold loop's gain falls to 1.1 to 1.4.
     - high
     - A replica-biased CML latch pair with slvt pairs, or CML to CMOS at 12.5 GHz followed by a static CMOS divider.
     - A divider testbench at every corner, not built yet: ``review-divider-slow``.
   * - 18
     - clk_buf's tails are biased straight from the enable, so its swing moves from 474 mVppd at ss_cold to 786 at ff_cold.
     - high
     - Tails from a swing replica (a load resistor against a reference).
     - The delay testbench's clock amplitude at every corner, not run yet: ``review-clkbuf-replica``.
   * - 19
     - The driver's replica tail falls into triode at ss_cold, and the main current is 9.27 mA against 12.5 mA.
     - high
     - About 13 uA a fin in the leg switches (or slvt switches), with the loop closed on a replica leg and tail.
     - The driver testbench at every corner and the eye height rows: ``review-driver-bias``.
   * - 20
     - The delay line spans 434 ps at ss_hot (3.4 ps a step) against 113 ps at ff_cold.
     - high
     - Lighter segment loads or stronger stages, so ss_hot spans at most about 280 ps and ff_cold keeps 65 ps.
     - The delay rows at every corner: ``lane:spec:delay_step``.
   * - 21
     - The forwarded clock's tails follow the driver's bias, so at ss_cold about 95 mVppd reach the pads.
     - medium
     - Finding 19's fix.
     - The clock amplitude at clk_div in the delay testbench at every corner: ``review-driver-bias``.
   * - 22
     - The lane cost about four times its CPU budget, with the whole lane characterised and 4.6 ns spent waiting for the TX bias.
     - medium
     - Characterisation on decks that hold only what each figure needs, a start from the settled operating point, and a short PRBS run.
     - The lane bench prints ``cpu_s`` and ``transistor_iterations`` at every corner. The characterisation deck holds 3,033 of the lane's 5,835 transistors, and only the PRBS run holds them all. At tt the lane bench costs 57 CPU minutes and 3.1e8 transistor-iterations, three times the plan's 19 minutes: ``review-lane-cpu``.
   * - 23
     - The lane stopped with a time step too small at a die supply node (4.75 ns at tt, gear).
     - high
     - The cause is a step longer than a deciding latch's regeneration time: ngspice's charge tolerance (1e-14 C) is above every node's charge here, so it never shortens the step. The lane runs with a 1 ps largest step.
     - The lane's PRBS rows at tt. The other corners wait with ``lane:spec:prbs_errors``.
   * - 24
     - With every threshold at zero the receiver shows lsb = t0 xor t2, so the trim loop cannot see one outer slicer alone.
     - medium
     - While one outer slicer is trimmed, the other outer slicer of the phase holds a full-scale threshold.
     - A logic testbench case, not built yet: ``logic``.
   * - 25
     - The threshold DACs start from zero with the lane and settle over several ns through their 100 fF kickback filters, so the outer slicers decided as the middle one and 64 of 128 symbols failed.
     - high
     - The lane starts from its operating point with every static code at its value, so the thresholds stand at their values from t = 0.
     - The lane's PRBS rows, and the lane bench's ``threshold_drift_mv``, the largest change of any threshold over the compared window.
   * - 26
     - Zero mode misses the operating common mode by 53 mV, so a slicer trimmed there carries the offset's common-mode dependence into operation.
     - medium
     - Zero mode at the operating common mode.
     - The offset testbench, not built yet: ``review-zero-mode-cm``.
