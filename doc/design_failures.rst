Design failures
===============

Each note gives what went wrong on the way to the first lane at the typical corner, its cause and its fix. Runs named here are schematic runs.

Operating point of the lane
---------------------------

The lane deck spent minutes in gmin and source stepping and then stopped. The bistable latch banks, flops and CML latches leave the operating point with many solutions. The lane now starts from zero with ``uic``, both supplies ramp over 0.5 ns (longer than one period of the package's ring), codes follow the ramp and the enables rise after it, as on a wake.

Time step of the lane
---------------------

With a largest step of 1 ps the lane cost about 230 CPU seconds per simulated nanosecond, four times the planned rate, and with 2 ps about 195. A 5 ps largest step would cut a 2 ns start-up run from 260 to 46 CPU seconds, but the clock path then loses its step control (below). The lane runs therefore keep every simulated nanosecond they need and no more: the characterisation holds three words of pulses and the PRBS run one warm-up word and four compared words.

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

PRBS run stops at 4.75 ns (open)
--------------------------------

The lane's PRBS run at tt stops at 4.75 ns with a time step too small at the die A supply (lane bench under ``signoff run``, tt), and the characterisation at ff_cold stops at 4.77 ns at the die B supply. The characterisation at tt, which has quiet neighbours and a pulse pattern, runs through 7.3 ns with the same step settings. The cause is not found yet, so this note has no fix.

Divider at the slow corners (open)
----------------------------------

At ss_hot and ss_cold the tail-less divider does not toggle, with two or three clk_buf stages, so the slicer clocks never run (lane characterisation under ``signoff run``, and a deck of the clock path alone at ss_hot). It needs more clock swing at its gates or a bias that follows the process.
