Design failures
===============

Each note gives what went wrong on the way to the first lane at the typical corner, its cause and its fix. Runs named here are schematic runs.

Operating point of the lane
---------------------------

The lane deck spent minutes in gmin and source stepping and then stopped, because its latch banks, flops, slicers and CML latches leave the operating point with many solutions. The first lane therefore started from zero with ``uic`` on a raised-cosine supply ramp, which cost 4.6 ns of every run while the TX bias settled, and left the threshold DACs unsettled (below). The lane bench now finds the operating point with every supply, code and enable at its value and every storage node held by an ``.ic`` line, which ngspice holds during the operating point and releases when the transient starts. The bench writes these lines itself by walking the deck's subcircuits (``benches/lane/holds.py``), about 1,070 for the whole lane. The operating point of the whole lane takes about 460 CPU seconds at tt (PRBS deck, 0.4 ns trial runs), and the one of the characterisation deck about 30.

Time step of the lane
---------------------

With a largest step of 1 ps the first lane cost about 230 CPU seconds per simulated nanosecond, and with 2 ps about 195. A 5 ps largest step would cut a 2 ns start-up run from 260 to 46 CPU seconds, but a deciding latch then loses the step control (see the note on the supply node below). The lane runs keep every simulated nanosecond they need and no more, and the characterisation runs on a deck without the serialiser and the deserialiser.

Supply node of long instance lines
----------------------------------

In ngspice 45 an instance line of about 100 ports or more, one of whose nodes has the name of a ``.param`` (here ``vdd``), connects that port to a separate node ``{vdd}``. The whole ``rx_data`` ran unpowered. Decks name their supplies ``vdda``, ``vddb`` or ``vddc``, never ``vdd``.

Slicer hysteresis
-----------------

The slicer held its last decision against 5 mV inputs, because NAND set-reset inputs load the two latch nodes differently in each stored state. Inverters into a NOR set-reset latch brought the hysteresis to 0.02 mV.

Threshold gain
--------------

The thresholds were compressed by 6% because the threshold pair's common mode sat 13 mV below the input pair's. The reference is now 0.65 V and the DAC's resistors place the threshold nodes at 0.54 V. The threshold nodes still follow vdd at 0.59 of its change, so the step grows by 18% at ss_hot.

Serialiser selects
------------------

Ring-driven selects change about 5 ps after ph1, so driver 1 could not sample them. Drivers 1 and 2 take selects retimed on ph2, and driver 3's mux inputs are rotated by one slot.

Clock buffer gain
-----------------

With an slvt pair at 0.62 V common mode, each clk_buf stage gave a gain of 1.4 to 1.7 (263 mVppd out). An lvt first stage at 5 uA a fin into 1 kohm and a 1.2 kohm slvt second stage give 543 mVppd.

Divider bias and loop gain
--------------------------

The divider's AC-coupling bias settled too slowly with 200 fF and 40 fF through 5 to 10 kohm, so it now uses 10 fF and 30 fF through 2 kohm. At a 0.32 V gate bias the hold loop gain was below 1, and at 0.43 V the two latches oscillated at about 35 GHz. 1.2 kohm loads, 16-fin pairs and 32-fin clock devices at about 0.37 V divide at typical, but the divider does not toggle at ss_hot.

Divider at rest on the forwarded clock
--------------------------------------

In the lane the forwarded clock reaches the receiver's pads at 128 mVppd, nearly sinusoidal after the package. Two clk_buf stages passed it on rounded, and the tail-less divider settled in its symmetric state (i equal to ib), so the slicer clocks ran at no steady rate (lane bench, characterisation run at tt). The delay testbench had not shown it because its pad source has 10 ps edges. A third, limiting CML stage in clk_buf squares the edges, and the divider then divides with the four phases 40 ps apart from the same sinusoidal source (a deck of the clock path alone, with seven spine loads and the slicers, at tt).

Time step and the clock path
----------------------------

With a 5 ps largest step the run stops with a time step too small within about 0.2 ns of the forwarded clock's start, at the clock pads, whether or not the package is in the deck. A 2 ps largest step and ngspice's default absolute tolerances run through.

CML to CMOS oscillation
-----------------------

Weak cross-coupling between the complementary self-biased inverters of clk_cmos formed a relaxation oscillator at about 700 ps. The cross-coupling was removed.

Delay line steps
----------------

Bit 0 on one rising node weighed 0.64 ps against 1.07 ps on a falling node, so the steps alternated. Bit 0 is split over both nodes of a stage pair. At 6 fins a unit the range was 280 ps with incomplete swings at code 127, so the unit is 5 fins.

Forwarded-clock interpolator
----------------------------

Near-equal blend weights left a flat step at the blend's crossing and opened gaps between the clock windows, and a 3:2 blend collapsed at ss_hot to 100 mVppd. Each blend is now 2:1 and is followed by a restoring inverter.

Tap code pass gates
-------------------

With 1-fin pass gates, the tap gate nets took about 2 ns to recover from the kick at the start of switching. The pass gates have 4 fins.

Channel fit
-----------

Three R-L skin cells one decade apart fitted the square root of frequency with 23 to 32% error, so the ladder uses four cells from 0.3 to 300 GHz. With the self inductance fixed first, the odd mode came out near 59 ohm, so the generator now solves the self inductance for 50 ohm with the internal impedance included.

Time step too small at a supply node
------------------------------------

The PRBS run at tt stopped at 4.747 ns with a time step too small at vdda, and a deck of one ``rx_phase`` on the die B supply network stopped at vddb with a 20 ps largest step. The supply was not involved. ngspice names the first node of its matrix, and the failing step was inside a slicer decision (the lane's log shows the matrix singular at the latch device ``Nx2`` of phase 0's middle slicer on every retry).

ngspice sets the time step from the charge of each device but ignores any charge below ``chgtol``, 1e-14 C by default. Every node of this design holds less, so the step grows to the largest step whatever the circuit does. In the ``rx_phase`` deck no step was rejected in 3 ns at 2 ps, and at 20 ps the step doubled at every point through a slicer decision. A step longer than the regeneration time of a deciding latch makes the Newton matrix singular, the BSIM-CMG devices return NaN, and because ngspice evaluates OSDI devices at the last iterate, every shorter retry fails as well. The lane's start from an operating point does not avoid it: the characterisation deck and the PRBS deck at tt stopped the same way at 2 ps with trap (at 2.10 and 6.48 ns).

With ``chgtol=1e-18`` the ``rx_phase`` deck runs through at 20 ps and 2 ps, with gear and trap, at tt and ff_cold, from the supply ramp and from an operating point, while 1e-16 and 1e-17 still failed one case each. On the whole lane that setting costs 4.7 times the CPU time, so the lane keeps the default ``chgtol`` and a 1 ps largest step, which stays below the latches' regeneration time. A 1 ps step ran the ``rx_phase`` deck through in all eight cases of tt and ff_cold, gear and trap, supply ramp and operating point, and the first lane's tt deck past 4.747 ns at twice the CPU time. A 2 ps step still failed the ``rx_phase`` deck at ff_cold with trap from an operating point.

Ideal source on many gates
--------------------------

The first characterisation deck tied the 156 code inputs of the four receiver phases to one ideal 0 V source. ngspice must then converge that source's current, the sum of 156 gates' capacitive currents, to its absolute current tolerance of 1 pA. Each time point took 16 Newton iterations instead of 3.8 (0.4 ns of the characterisation deck at tt, 193 against 32 CPU seconds), and with a 1 ps step the run stopped with a time step too small at the source's branch. Every static input of a bench now has a resistor between its source and the gates (1 kohm for codes, 50 ohm for a common mode).

Threshold DACs at the start of the lane run
-------------------------------------------

The trapezoidal run of the first lane at tt gave 64 errors over 128 symbols with an open eye, because 184 of 192 received lsb bits were 0. The threshold DACs' aux nodes reach their common mode and their difference only through the 100 fF kickback filters, a time constant of several nanoseconds, and the lane started from zero, so the outer slicers still decided as the middle one while words were compared. The receiver data testbench starts from an operating point and never showed this. The lane now starts from its operating point (see above), so every threshold stands at its value from t = 0. The lane bench prints ``threshold_drift_mv``, the largest change of any slicer's threshold over the compared window.

Divider at the slow corners (open)
----------------------------------

At ss_hot and ss_cold the tail-less divider does not toggle, with two or three clk_buf stages, so the slicer clocks never run (lane characterisation under ``signoff run``, and a deck of the clock path alone at ss_hot). It needs more clock swing at its gates or a bias that follows the process.
