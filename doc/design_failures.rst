Design failures
===============

Each note gives a failure met on the way to the lane at typical and across the corners, its cause and its fix, with the run or commit that shows it. Runs are schematic runs unless a note says model. The trials behind a note are in the repository's history at the commit named.

Supply node of long instance lines
----------------------------------

In ngspice 45 an instance line of about 100 ports or more connects a port whose node has the name of a ``.param`` (here ``vdd``) to a separate node ``{vdd}``, and the whole ``rx_data`` ran unpowered. Decks name their supplies ``vdda``, ``vddb`` or ``vddc``, never ``vdd`` (commit a51716d).

Ideal source on many gates
--------------------------

The first characterisation deck tied the 156 code inputs of the four receiver phases to one ideal 0 V source, whose current, the sum of 156 gates' capacitive currents, ngspice must converge to 1 pA. A time point took 16 Newton iterations instead of 3.8, and at a 1 ps step the run stopped with a time step too small at the source's branch. Every static input of a bench now has a resistor between its source and the gates, 1 kohm for codes and 50 ohm for a common mode (commit d2accb3).

Bench phase inputs at ff_cold
-----------------------------

The lane's characterisation deck at ff_cold stopped with a time step too small at 0.475 ns, and at 0.957 ns in a CI run on a clean clone, because each bench phase drove tx_clkbuf's input gate through 50 ohm alone, a node with a time constant of femtoseconds. 5 fF at each phase input, as a source's own capacitance, runs it through at 4.4 Newton iterations a time point. The driver testbench met the same fault at its phase sources and is mended the same way (commit 9363565).

Time step too small at a supply node
------------------------------------

The first lane's PRBS run at tt stopped at 4.747 ns with a time step too small at vdda, and a deck of one ``rx_phase`` on die B's supply network stopped at vddb at a 20 ps largest step. ngspice names the first node of its matrix, and the failing step lay inside a slicer decision. The step control ignores any charge below ``chgtol`` (1e-14 C), and every node of this design holds less, so the step grows to the largest step, and a step longer than a deciding latch's regeneration time makes the matrix singular. Every shorter retry then fails as well, because ngspice evaluates the OSDI devices at the last iterate. ``chgtol=1e-18`` runs the ``rx_phase`` deck through but costs the whole lane 4.7 times the CPU, so the lane keeps the default and its characterisation decks take a 1 ps largest step (commit d2accb3).

Singular matrices at a larger time step
---------------------------------------

At ff_cold the delay testbench's sweep deck stops with a time step too small at a 3 or 4 ps largest step, the lane bench's delay deck at 1.5 and 2 ps, and the PRBS run at 1.5 ps. Each stop is a singular matrix at the inner source node (``#di``) of a MOS capacitor in dly_line or phase_trim while a slicer clock switches, on every retry down to steps of 1e-24 s. The log names another node, because ngspice prints at most six singular-matrix warnings a run and the operating point uses them up (``set ngdebug`` prints them all). The kit's cards set rdsmod = 0 with zero sheet resistance, so BSIM-CMG joins each inner node to its terminal by 1000 S. With every capacitor's source on a net of its own the same sweeps stopped at other devices, mostly at the same time points, and Gear integration, ``xmu``, ``rshunt``, a larger gmin, other tolerances and ideal capacitors in place of the MOS capacitors did not help either. A ``chgtol`` of 1e-16 ran through at 4 ps with more Newton iterations than the 2 ps run. The cause is not found. The PRBS run takes a 1 ps largest step at ff_cold only and ran through there with 0 errors over 128 symbols and an eye of 53.86 mV at 2.08e8 transistor-iterations (run by hand at commit 4927976). The delay decks keep 2 ps, because a 2.5 ps step saved about 12 % of the sweep at ff_cold but raised every delay per code by 0.23 to 0.37 ps (commit 832aac9).

Sources without breakpoints
---------------------------

Every corner of a PWL or pulse source is a breakpoint, after which ngspice takes a tenth of the step, and the bench phases, neighbours and word bits put about 50 of them in a nanosecond. The PRBS deck gives every such source as a behavioural source of the same waveform, which cut the time points of its first 2.5 ns at tt from 2,072 to 1,701 with the slicer clock edges within 0.2 ps (commit 957ab96). A behavioural ``pwl`` extends its last segment instead of holding its last value, which first drove rst and rst_rx several volts below ground and filled both slot rings with tokens, so every converted source holds its last value for a second after its last point. The characterisation keeps its pulse sources, because in the pulse deck the change moved t_0 by about 1 ps for 10 % fewer Newton iterations. The delay testbench drives its spine from sine sources for the same reason (520 against 840 time points a nanosecond at tt).

Operating point of the lane
---------------------------

The lane's latches, flops, slicers and rings give its deck many DC solutions, and it spent minutes in gmin and source stepping before it stopped. The first lane therefore started from zero on a supply ramp, which cost 4.6 ns of every run while the TX bias settled. The lane bench now sets every supply, code and enable at its value and holds one node of every storage loop with an ``.ic`` line, written by walking the deck's subcircuits (``benches/lane/hierarchy.py``, commit d2accb3). Holding the nodes through switches instead reached the operating point in 14 CPU seconds instead of 380 on the first lane's circuits, but on the corners' circuits the transient then took about twice the Newton iterations a time point and the PRBS run at ss_cold stopped at its first step, so the ``.ic`` lines stay.

Operating point with the corners' circuits
------------------------------------------

With the corners' circuits and every device's mismatch, the PRBS deck's operating point with 1,080 holds spent more than 50 CPU minutes in dynamic gmin stepping at tt, ss_hot and ss_cold, and the lane bench reached its 100-minute limit (CI run on a clean clone of commit 42a8c45). Its first Newton solve always fails at an inner node of a BSIM-CMG device, and each gmin iteration cost about 2 CPU seconds, because ngspice clears every held node's matrix row by searching all 18,600 nodes. The PRBS deck and the pulse deck now set ``gminsteps=0``, so source stepping follows the failed first solve, and the holds are cut to 315, one node in each feedback loop. That brought the operating point at tt to 138 CPU seconds in 181 iterations (commits b542b0e and f70ec3c). The mismatch's ``delvtrand`` values are printed back ahead of the run, because each print after it cost about 16 ms a device.

Offset testbench operating points and time grid
-----------------------------------------------

Dynamic gmin stepping fails on some of the offset testbench's operating points with a singular matrix at a device's thermal node, and source stepping then converges. The bench counts such warnings, fails on any other error line and requires every decision run to reach its stop time. The netlist that signoff writes repeats a cell's children after it, so the mismatch reader takes an equal repeated definition once and refuses a different one (commit ddc8133). The offset testbench's trip points move with the time grid of its decision runs. A 1.5 ps largest step in place of 1 ps moved the raw offsets by up to 5.8 mV and the trimmed codes by up to 2, and a clock edge 9 ps earlier moved residuals by up to 1 mV at tt over the 30 seeds. The testbench keeps its 1 ps step and its clock, so its figures carry about 1 mV from the grid, and a seed within 0.1 mV of a trip point can trim one code apart between operating-point methods (runs by hand on copies of commit 7a9bc2e).

Clock buffer gain and swing
---------------------------

With an slvt pair at 0.62 V common mode each clk_buf stage gave a gain of 1.4 to 1.7, and an lvt first stage at 5 uA a fin into 1 kohm with a 1.2 kohm slvt second stage raised the output to 543 mVppd (commit a51716d). The forwarded clock reaches the RX pads nearly sinusoidal, and two stages passed it on so rounded that the divider of that time rested in its symmetric state. The delay testbench had missed it because its pad source had 10 ps edges. A third, limiting stage squares the edges (commit c90fb9b). The tails then came straight from the enable, and the swing ran from 474 mVppd at ss_cold to 786 at ff_cold. A servo now holds a quarter-size replica of one stage side at 4/7 of vdd from an rfactor-scaled divider, for 458 to 576 mVppd over the four corners. In idle the servo first fed 136 uA of mirror current into the tail bias, so the reference divider is switched at its top and a PMOS pulls the mirror off to 15 nA (commit ddc8133).

Divider at the slow corners
---------------------------

The tail-less CML divider did not toggle at ss_hot and ss_cold, because its clock pair sat at a fixed fraction of vdd and the hold loop's gain fell to 1.1 to 1.4, while a 0.43 V gate bias made its latches oscillate at about 35 GHz (lane characterisation under ``signoff run``, commit 963697b). The divider is now a CML-to-CMOS converter at 12.5 GHz followed by a static master-slave pair of transmission-gate latches. With both converter inputs parked low in idle, both latches' PMOS pass gates opened into a loop with one inversion (found by reading the circuit), so one input is parked low and the other high, with dummy devices to balance the loads. With 2-fin pass gates the master flipped every input period at 18 GHz at ss_cold, and 3-fin pass gates with output inverters raise the upper end of the window from 15 to 22 GHz (divider testbench at the four corners and the four crossed corners, commit ddc8133). Earlier, weak cross-coupling between the complementary self-biased inverters of clk_cmos had formed a relaxation oscillator at about 700 ps, and it was removed (commit a51716d).

Start state of the RX divider
-----------------------------

The divider toggles ``i`` on every rising edge of ``ck``, so ``ph0`` follows either the edges of TX window 0 or those of window 2, and mismatch in tx_clkfwd makes the two kinds of edge differ. The slicer clocks' lags therefore depend on the start state. The bench numbers the forwarded clock's rising edges at the RX pads from the first one after the clock's first negative half, and state 0 is ``ph0`` rising on the odd edges. Each deck holds the state through the operating point with one node in each of the divider's three loops (``benches/common/divider_state.py``), and the lane bench traces every ``ph0`` edge of the PRBS run back to its pad edge and fails unless each one gives the stated state (commit ae13f15).

Delay line steps
----------------

Bit 0 on one rising node weighed 0.64 ps against 1.07 ps on a falling node, so the steps alternated, and bit 0 is now split over both nodes of a stage pair (commit a51716d). Two-fin stages drove up to about 65 fins of switched gate load, and at ss_hot each added load cost more than the last on the slow edges, so ss_hot spanned 3.8 times ff_cold's range. Four-fin stages, a six-fin load unit and a four-fin output inverter give 78.0 ps at ss_hot against 71.6 ps at ff_cold with a largest step of 0.83 ps, and nf=8 code drivers settle every code line within 60 ps (delay testbench at every corner, commit ddc8133).

Phase trim as gate loads on a segment pair
------------------------------------------

The first phase trim put binary-weighted nmos gate loads on stages 5 and 6 of each chain. A FinFET gate with its source and drain on a high line keeps much of its capacitance, so the idle loads added 39 ps at code 0, the rising edge moved 28 ps over the 32 codes against 3 ps for the falling edge, and at delay code 127 the line stopped passing its pulses at trim code 9. The trim now switches an nmos and a pmos gate capacitor onto each node of a stage pair of its own through a transmission gate, with bit 0 on node b to keep the steps monotonic. It spans 27.9 ps at ff_cold to 39.7 ps at ss_hot with a largest step of 1.59 ps (delay testbench at every corner, run by hand at commit bb208bc).

Slicer clock skew from mismatch
-------------------------------

With the lane's mismatch sample, sclk1 to sclk3 lagged their places in quadrature behind sclk0 by up to 6.2 ps at tt and 11.0 ps at ss_hot, against 0.3 ps without mismatch, because the twelve loaded stages of each phase's own delay line and buffers accumulate the delay spread of their four-fin devices. The first PRBS run at tt gave 2 errors over 128 symbols and a 33.3 mV eye, and at ss_hot the training failed in framing (run by hand at commit 829e3ef). The characterisation now reads each slicer clock's lag, the model samples each phase at its own lag, and each phase has a trim of its own that the logic centres in that phase's window (commit b542b0e).

Serialiser selects
------------------

Ring-driven selects change about 5 ps after ph1, so driver 1 could not sample them. Drivers 1 and 2 take selects retimed on ph2, and driver 3's mux inputs are rotated by one slot (commit a51716d).

Forwarded-clock interpolator
----------------------------

Near-equal blend weights left a flat step at the blend's crossing and opened gaps between the clock windows, and a 3:2 blend collapsed to 100 mVppd at ss_hot. Each blend is now 2:1 and is followed by a restoring inverter (commit a51716d).

Tap code pass gates
-------------------

With 1-fin pass gates the tap gate nets took about 2 ns to recover from the kick at the start of switching. The pass gates have 4 fins (commit a51716d).

Driver current at ss_cold
-------------------------

lvt leg switches at 26 uA a fin left the tail node at 66 mV at ss_cold and the replica tail in triode, so the main current was 9.27 of 12.5 mA. slvt switches at twice the fins put the tail node at 0.21 V, and the loop closes on an eight-unit replica of leg and tail with stacked PMOS mirror pairs, 2.3 % low at ss_cold against 3.5 % for a single copy. The bias first took 2.55 ns to settle after tx_en because its amplifier slewed on 10 uA, and 150 uA in the amplifier with 10 fF of compensation settle it in 290 to 450 ps (driver testbench at every corner, commit ddc8133).

Forwarded clock's duty error and alternation over mismatch
----------------------------------------------------------

The skew testbench gave a state difference of 3.09 ps at ss_hot against 1.25 ps, with the forwarded clock's duty error at 1.76 ps sigma over nine seeds (CI run on a clean clone of commit 7dbd222). A TX-only deck that matched those figures within 0.03 ps put most of it in tx_clkbuf's phase buffers (0.90 ps sigma with their mismatch alone), the blends (0.87 ps) and the window gates (0.45 ps). Phase buffers of 12 and 48 fins, with the blends, restoring inverters and window gates enlarged, brought the duty error to 0.66 ps and the state difference to 1.21 ps at ss_hot, at 3.0 mW more on die A (commit 04d4f91). In the whole lane that sizing left the model's eye 24 to 33 % above the transistors' at tt, ss_hot and ff_cold, with both eye scans peaking at the same offset, and the PRBS run's operating point failed at ss_cold (CI run on a clean clone of commit 72880e1). The likely cause is that the phase edges reach the window gates about 12 ps earlier while the retime flops keep their clocks, but no TX deck probed it. The sizing was not kept, and with the last sizing the skew testbench gives a state difference of 2.51 ps at ss_hot (``lane:spec:skew_states``).

Slicer hysteresis and threshold gain
------------------------------------

The slicer held its last decision against 5 mV inputs, because NAND set-reset inputs load the two latch nodes differently in each stored state. Inverters into a NOR set-reset latch brought the hysteresis to 0.02 mV (commit a51716d). The thresholds were compressed by 6 % because the threshold pair's common mode sat 13 mV below the input pair's. The reference is now 0.65 V and the DAC's resistors place the threshold nodes at 0.54 V. The threshold nodes still follow vdd at 0.59 of its change, so the step grows by 18 % at ss_hot (commit a51716d).

Threshold DACs at the start of the lane run
-------------------------------------------

The first lane at tt gave 64 errors over 128 symbols with an open eye, because 184 of 192 received lsb bits were 0. The threshold DACs' aux nodes settle only through the 100 fF kickback filters, a time constant of several nanoseconds, and the lane started from zero, so the outer slicers still decided as the middle one. The lane now starts from its operating point, where every threshold stands at its value, and the lane bench prints ``threshold_drift_mv``, the largest change of any slicer's threshold over the compared window (commit d2accb3).

Channel fit
-----------

Three R-L skin cells a decade apart fitted the square root of frequency with 23 to 32 % error, so the ladder uses four cells from 0.3 to 300 GHz. With the self inductance fixed first the odd mode came out near 59 ohm, so the generator solves the self inductance for 50 ohm with the internal impedance included (commit a51716d).

Driver testbench timing and phase buffers
-----------------------------------------

Tap codes that changed one symbol before the end of a run spoiled its last steady symbol and showed a false 1.01 dB step, because a tap code reaches the line within a few ps, so the codes now change after the last steady sample. The second symbol of a run read 11 % high at ss_hot, so runs have nine symbols and a level is read on symbols 3 and 4 (commit ddc8133). With the forwarded clock's blends enlarged the levels run, which carries the clock, stopped at ff_cold with a time step too small at its 3 ps largest step, and the runs that carry the clock take 2 ps (CI run on a clean clone of commit 7dbd222). The testbench's phase buffers set the window gates' edges and the phase-to-line delay at which the sweep is sampled, so they follow tx_clkbuf's. With the blends enlarged and the testbench's buffers unchanged, the phase-to-line delay at ss_hot rose by 8 ps and the sweep read a de-emphasis range of 6.28 dB against 8.86 dB, and 48-fin buffers on the window gates alone stopped the sweep at tt (CI run on a clean clone of commit 72880e1).

Delay testbench sweep and cost
------------------------------

The delay testbench first ran the whole shared path through its 128-code sweep, at 10.5 to 11.2 CPU minutes a corner, and the sweep now runs on the lane's own clock path fed like the spine of a short shared run. Cut to phase 0's path alone it read 1.65 ps low at code 0 and about 0.2 ps more at each new segment at ss_hot, because the other phases' edges move sclk0's delay through their segment loads on the shared code lines. The sweep deck keeps the other phases' chains up to stage 11 and agrees with the lane deck within 0.08 ps at ss_hot (commit 05dca55). The check between the two decks is on the mean difference over their common codes, because the first edge after a code change still reads the code lines' settling. Each code needs a window of two periods, in which an edge crosses the loaded stages with its code settled, so the bench costs 6.5e7 to 6.9e7 transistor-iterations a corner and the goal of 3 CPU minutes is not met.

Skew testbench
--------------

The lags were read from the slicer clock periods that started in a fixed window, and since the two divider states put sclk0 half a period apart, one state averaged two periods where the other averaged three, and the supplies' ring entered them differently. The testbench now takes exactly three periods in both states, which moved the state difference of the CI run's waves at ss_hot from 3.09 to 2.41 ps (commit 04d4f91). The trim table took each slicer clock edge's delay from the latest spine edge before it, and because the path takes close to a whole period at tt, the pairing changed from edge to edge and one code moved by 0.66 ps between two near-equal runs. Every edge is now paired with the spine edge that puts its delay nearest the delay at the preset code (run by hand at commit 8a5a2fa).

The skew deck stopped with a time step too small at a 2 ps largest step at tt and ff_cold and at 1.5 and 1.2 ps at ff_cold, and with abstol at 1 nA and vntol at 10 uV at ff_cold, so it keeps a 1 ps step and the default tolerances (runs by hand at commits d53253f, 180d191 and 0ddb9fd). The seven other lanes on the spine are one rx_lane_load of seven lanes, which moved no lag by more than 0.05 ps. The slicers cannot be lumped the same way, because an instance multiplier on a subcircuit does not reach the OSDI devices in ngspice, and one slicer at three times its fins in place of three moved the lags by up to 0.12 ps at ss_hot, since it carries none of the slicers' own mismatch (run by hand at commit 88d81f9). The cuts took the testbench at ss_hot from 2,889 to 1,820 CPU seconds, against an aim of 15 CPU minutes that is not reached.

Eye, energy and ripple over the compared symbols
------------------------------------------------

The lane bench took the eye, energy and ripple between 1 and 5 words after the first symbol, but the received words start where the deserialiser's ring happens to be, and at tt the figures covered symbols about 30 to 157, of which 21 were never compared. The window is now placed on the compared symbols from the comparison's delay and the flight time to the slicer clocks, and the bench fails unless the eye's first sample is the first compared symbol. On the same waves the eye fell from 63.18 to 56.94 mV and the ripple rose from 8.02 to 13.13 mV (PRBS run at tt at commit 1b0ce1c).

Crosstalk under the drivers' hand-over ripple
---------------------------------------------

The first pulse deck read the neighbours' far-end crosstalk at up to -4.1 mV a level unit at tt, because the four drivers' hand-over leaves a ripple of about 8 mVpp at the slicer input that repeats every four symbols. The ripple is now averaged over three periods of quiet line ahead of the first pulse and taken off every response, and the crosstalk is +1.5 and -1.8 mV a level unit. The neighbours' crosstalk also reaches the slicer input about one UI ahead of the victim's pulse, so the crosstalk responses start 80 ps earlier and the neighbours send their pulses two UI later (runs by hand at tt, commit 500decc).

Cost of the lane's characterisation
-----------------------------------

The pulse deck and the delay deck took about 500 CPU seconds each at ss_hot. The seven other lanes' spine loads are one instance of seven lanes in both decks, and the delay deck steps phase 0's trim inside its delay sweep, which shortens it from 8.1 to 6.8 ns with every step within 0.18 ps (commit a334353). Three further cuts moved figures and were left out. A 2 ps delay deck stopped at ff_cold, a 1.5 ps pulse deck moved two drivers' peaks by one grid point, and a delay deck fed from sources that replay the divider's outputs read up to 1.3 ps less delay at code 127, because the line's delay per code depends on the spine's edges and duty cycle. The delay deck keeps the shared path from the clock pads.

PRBS run from a filled pipeline
-------------------------------

The PRBS run cost 2.2e8 transistor-iterations a corner against the project's 1.2e8. The deck keeps every transistor of the lane, so only the largest step and the run's length count. A slicer alone decided every input at ff_cold up to a 1.75 ps step, so the run takes 1.5 ps (commit ae13f15), and 1 ps at ff_cold (see Singular matrices at a larger time step). The length was held by the supplies' ring when the clocks start (vdda about 79 mV peak to peak in the first half nanosecond against 2 to 4 mV in steady traffic), which the serialiser's fill of 1.7 ns let decay. The operating point now holds the transmitter as it stands four slots after wclk_tx rose, with the first word in the serialiser and both slot rings holding their tokens, and each die's supply carries a bench load of its running current that is removed over about 120 ps as its clocks start. The bench fails if the compared symbols start before the load is off, so the energy never includes it. With the token held only in the ring flops' storage, source stepping failed at ss_cold, so the ring's slot outputs are held as well. The run lasts 6.28 ns instead of 8.14 ns and took 1.06e8 to 1.11e8 transistor-iterations at tt, ss_hot and ss_cold and 1.6e8 at ff_cold's 1 ps step, with 0 errors over 128 symbols at all four corners (runs by hand for commit e8ae055). The ring is smaller but not gone. At ff_cold the load's fixed values leave 43.5 mV on vdda in the first half nanosecond and 34.55 mV of ripple over the compared symbols. These runs carried 256 bits each.

The model's t_0 from one clock edge in the supplies' ring
---------------------------------------------------------

At ss_cold the lane trained on the model left 1 error over 128 symbols and a 4.2 mV eye, and the transistors' eye scan peaked 8 ps after the slicer clocks (CI run on a clean clone of commit 7dbd222). A fit of the pulse deck's responses to the PRBS run's slicer input put data and clocks within about 1 ps of the pulse deck's. The fault lay in t_0, read from one sclk0 edge about 1 ns after the bench phases start, in the supplies' ring, where the edges wander by up to 6 ps a period, and that edge sat 5.8 ps late at ss_cold. t_0 is now the mean place of every settled sclk0 edge, taken on the circle of one UI, and the first pulse leaves 40 UI after the first symbol instead of 16. The lane then gave 0 errors over 128 symbols at ss_cold and ss_hot with eyes of 57.15 and 61.83 mV and model differences of 11.3 and 13.4 %, over 256 bits each (lane bench by hand at commit 1e89a3e). The fit against those runs still leaves a common shift of 1.5 to 2.5 ps on every driver that it does not explain.

Model agreement at tt with the phase trims of start state 0
-----------------------------------------------------------

The lane bench takes the logic's phase trims of start state 0, in which its decks run. At tt they are 18, 14, 16 and 13, one code from the set trained in state 1 (17, 13, 16, 14) on three phases, because the two states sample every symbol two UI apart. With the state 0 set the transistors' eye was 45.5 mV against the model's 56.5 mV, 24.2 % (CI run on a clean clone of commit b1550f2), while the state 1 set gave 48.65 mV and 14.8 % on the same PRBS run (run by hand). Both eye scans of the CI run peak at +2 ps, at 49.7 and 58.5 mV, so a common clock offset does not explain the gap. The cause is not found (``review-model-timing``), and ``lane:spec:model_agreement`` stays open at tt. The other corners of the same CI run gave 7.9 % at ss_hot, 0.7 % at ss_cold and 18.3 % at ff_cold.

Chance pass at an eye edge
--------------------------

On the lane's own tt parameters the logic failed training in framing, because a window search took a single code that passed by chance at an eye edge, where four counted words hold only 32 symbols of each phase, and the model left the expected level at its reset value. The window search ignores runs shorter than four codes, and the model writes the expected level for its channel before training (``lane_model --train`` on the lane bench's tt parameters, and the logic bench's ``smooth_pulse_in_noise`` case, commit 829e3ef).

Deskew against skewed slicer clocks
-----------------------------------

With the skew testbench's lags at ss_hot in the model, training ended in the failure status in the deskew on msb in every lane, because no single delay code opened all four phases. The deskew now finds phase 0's window and then each phase's own window nearest it, sets the delay code at their mean and leaves each phase's distance to its trim. Single measurements a step let edge codes pass by chance and failed 16 of the logic bench's 22 cases, so each step on one phase's count takes four error-free measurements. A training that timed out in its second threshold pass left the pass flag set (found by reading the sequencer), and training now clears it at its start (model, logic bench, commit aa0827d).

Lost measurement request in the logic
-------------------------------------

The sequencer asked for its next measurement while ``measure`` was still closing the previous handshake, and the request was dropped, so trim stopped after its first step until its time-out. ``measure`` now queues a request that arrives while it closes (Icarus run of a hand testbench and the model on its typical parameters, commit ddc8133).

Wake and framing
----------------

Wake took 57 word clocks on the model because die B sent two commands in a row, PRBS to power die A up and then restart. Wake now sends restart alone, die A holds its drivers for ``DRIVER_WAIT`` word clocks after the forwarded clock so that the marker leaves after die B's lanes run, and framing resends restart when a lane has not found the marker. A lane that had been off could fake the marker with its zeros followed by data that starts at the seed, so the aligner also needs a one among the 8 bits before the marker (found by reading the code, commit ddc8133).

A wake into 10 mV of noise ended in the framing time-out with five lanes not framed, because the sequencer resent restart and the lanes that had found the first marker went on checking the restarted pattern against the old one. Lanes that are not framed now take every marker, and the sequencer repeats the restart every 24 cycles while any lane is not framed (model, logic bench on the typical input, commit bbc9e6a).

Asynchronous reset in the model
-------------------------------

Verilator applies an asynchronous reset only on its falling edge, so with the resets low from the start the stopped RX word clock's domain kept its random state, and the model's forwarded-clock case failed in trim instead of wake. The model starts with the resets high and then pulls them low (commit ddc8133).

Phase trims after a wake into the other start state
---------------------------------------------------

With a set of phase trims per start state, the logic's first search for the other state failed training in framing on the typical input (lags 2.5 ps apart between the states), because the copied set left the marker too many errors in that input's eye of 0.163 UI. The search now centres the phase trims in the present state when the first retry finds no marker and lets the next marker tell the state, and a wake that misses its marker tries the other set with the retry. Both cases then trained into both states, but a wake into the other state still takes 85 to 86 word clocks against 64, because the first marker is lost to the previous state's set (logic testbench at commit 5e441a5, model). The lane's eye at the slicer input is 0.453 to 0.485 UI at every corner (lane runs at commit 4927976), and with the input's post-cursors halved (about 0.32 UI) both wakes take 46 to 47 word clocks. The two narrow-eye cases stay in the logic testbench as listed misses.

RX clock path on junction loads and the spine's wire
----------------------------------------------------

With junction areas on every device and the spine's wire in rx_clock, the 10-fin spine drivers left the phases at the spine's far end between 0.19 and 0.43 V at ss_cold, and the divider testbench found no edge of ph1 (commit 047baf3). With 96-fin drivers the phases swung, but the window ended at 15 GHz, because the converter's lvt inverter biased at mid-supply had a gain of about 1.6 at 18 GHz at ss_cold, and over the lane's seed and seeds 1 to 8 the quadrature error reached 3.19 ps at seed 7. The converter's first stage is now an slvt inverter of 12 fins. Runs with mismatch on one part at a time put most of the remaining error in the latches' keepers and outputs and in clk_cmos's input inverters, which were doubled with the second converter stage. The path now divides from 6 to at least 22 GHz at every corner, with the worst seed at 1.19 ps at ss_hot, for about 1 mW more. The divider testbench's pad source starts halfway up its first edge, because a start from its low level made the ac-coupled converter re-centre over the first 0.6 ns, and that transient had been the quadrature figure (0.94 against 0.10 ps at ss_hot; divider testbench at every corner, commit 396b49f).

Delay line on junction loads
----------------------------

Each code line of the delay line carries the junctions of both sides of eight 24-fin loads, so with 8-fin drivers the lines took 95 ps to settle at ss_hot against the 60 ps that the delay testbench allows, and the testbench stopped (commit 047baf3). Segment-line drivers of 24 fins and a wider predecode settle the slowest line in 53.5 ps. The sweep then read a step of 2.0 ps beside one of -0.76 ps, because the falling edge ahead of the first counted edge crossed the first stage pair while a segment line still moved (commit be0044f), so the upper bits now change half a period earlier. The same carry-over gave trim steps of 2.57 and -1.16 ps, because the trim pair no longer swung to the rails at code 31. Trim-pair drivers of five and six fins and two periods a trim code give a largest trim step of 1.82 ps at ss_hot (delay testbench at every corner, commit 4346d73).

Driver tails at full taps on junction loads
-------------------------------------------

With junction areas on every device, the main tails left saturation at the lowest output with full taps at ss_cold (140 mV against a saturation voltage of 174 mV, 0.884 of the main current), and the de-emphasis range measured from 0 dB was 5.86 dB at ss_hot (commit 047baf3). The window gates' output inverters drove the leg switches at a fanout of sixteen, and their slow edges left a 30 mV dip at the lowest output that cost 1.45 dB of range at ss_hot, while the 12-fin tail units needed 174 mV at ss_cold. The window gates now drive at a fanout of eight and the tail units have 24 fins, with a resistor that lifts the replica mirror's drain by 100 mV so the wider tails still copy the reference. The tails sit 21.6 mV above saturation at ss_cold and the range is 7.25 dB at ss_hot (driver testbench at every corner, commit c221385). The driver's runs now have thirteen symbols, because the tap DAC's gates need about 6 UI to settle at ss_cold and nine-symbol runs read code 8 about 0.17 dB low. The tx_core testbench's early word change moved 40 ps later, because wclk_tx now rises 74.6 ps after its source edge at ss_hot against the 49 ps it assumed.

Slicer clocks on the spine's wire
---------------------------------

With junction areas on every device and the spine's wire in rx_clock, the lane's characterisation stopped in its phase lags: at tt sclk2 and sclk3 skipped pulses until about 1.5 ns, and at ss_cold sclk1 rose only three times (lane bench at tt and ss_cold, commit 047baf3). clk_cmos's 10-fin spine drivers could not swing the wire. The spine drivers of the RX clock path on the spine's wire (above) mend it.

Model phases on the wrong drivers
---------------------------------

t_0 was read modulo one UI, so the model's phases sampled other drivers than the deck's, one symbol off at tt and two at ss_cold, and the phase trims were trained against the wrong drivers' pulses. The model stood 12.0 % above the transistors at tt (lane bench, commit 332ff70). t_0 is now taken over a whole slicer period less the model's latency of 13 UI, which pairs every phase with the deck's driver on both pulse decks, and the model's error at tt is 5.8 % (lane bench, commit f860a9e). A pulse deck with the taps on and a least-squares fit of the pulses from a PRBS burst were tried and moved the model further away.

Compared window and the supplies' preload
-----------------------------------------

The PRBS run compared the slicers' first decisions, and with another mismatch seed at tt a first decision of phase 1 was an error. The RX ring's held token now starts in slot 1, so the compared words begin 16 symbols later, about 270 ps past every phase's first two slicer periods, and the lane bench fails when a compared symbol falls earlier (commit 100ed89). Die B's bench preload, taken off whole by 0.22 ns, left die B 2.3 mA short until its clock path drew its current and raised the ripple over the window to 7.33 mV at tt. It now comes off in two steps, the second as the slicer clocks start, for 5.74 mV (lane bench at tt, commit 8ead2bd).

Restart marker on drivers of unequal gain
-----------------------------------------

On the model at ss_cold, framing timed out on lane 4 after the wake into the divider's other start state, with the lane's PRBS still error-free (lane bench parameters of commit f0b16da). The drivers' gains differ by up to 26 % there, and the outer thresholds are centred only in the trained state, so in the other state the marker's long run at -3, raised about 3.5 mV by the neighbours' simultaneous markers, settled 0.2 mV from the lower threshold. The aligner now matches the marker's symbols on their msb bits (commit 555e49c). The msb bits of PRBS7 are PRBS7 again, which never holds more than six zeros in a row, so the marker stays unique. The logic testbench's case ``marker_on_unequal_drivers`` covers it.

Window phases slower than a window
----------------------------------

At ss_hot the lane's pulse deck gave drivers 0 and 1 pulses of 56 mV against 108 mV for driver 2, and the logic could not train on the model (lane bench, commit f860a9e). At ss_cold phase 1's four levels sat about 15 mV below the other phases', and the PRBS run made 7 errors in 128 symbols with codes trained without crosstalk. tx_clkbuf drove each window phase line of about 136 fins (the window gates and the forwarded clock's blend) through a 4-fin inverter, so its edges took 52 ps at ss_hot and 42 ps at ss_cold, longer than the 40 ps window. The leg gates peaked at 0.33 to 0.55 V, and each driver's level followed the mismatch of its own window width and gates by about 4 % a picosecond. The driver testbench missed it, because it buffers its own phases with inverters of 4 and 16 fins and does not hold tx_clkbuf. The window buffers are now 4 and 8 fins. At ss_cold the lane then made no errors in 128 symbols (256 bits), with an eye of 62.45 mV against 7.56 mV and every phase's levels within 6 mV of the others' (lane bench, commit 512e2b5). Buffers of 4 and 16 fins gave full pulses too, but the lane then made 6 errors at ss_hot and 2 at ss_cold over 128 symbols, the forwarded clock's swing at the pads fell from 97.6 to 85.3 mV and the skew testbench's state difference at ss_hot rose to 6.98 ps (runs by hand at commit a0516d2), so that sizing was not kept.

Zero mode carried a copy of the data
------------------------------------

The logic trims the slicers with die A in zero mode while its generators keep running. In tx_gate each zero device sat in parallel with its data device, so the side of a leg whose data was high pulled its stack down through two devices and switched earlier and harder within the window. The line carried a weaker copy of the data, 91.8 to 142.6 mVpp at rx_term over the four corners, and the trim loop decided on the data pattern. Over every instant of the UI and raw offsets across the trim range, 2 to 67 of 57,920 loops failed at the ends of the range and the rest left up to 15.0 mV against 8 mV (zero_trim testbench, runs by hand at commit e7b33d5). The offset testbench and the model had trimmed against exactly 0 V, and the driver testbench printed zero mode's differential without a limit (-53.9 mV at ss_hot). tx_gate now gates both data inputs of every leg with zero, so zero mode drives both sides through equal stacks. The input is at most 0.09 mVpp, every loop stops within one trim step (3.00 mV), and zero mode's differential is -0.09 to 0.00 mV at the four corners (zero_trim and driver testbenches by hand at commit 2bf2597).
