Logic
=====

The logic of the lane is synthesisable SystemVerilog in ``rtl/``, one module a file, built for eight lanes (``LANES = 8``). Die A holds the transmitter half and runs on its word clock ``wclk_tx``. Die B holds the receiver half. Its control (sequencer, register block, time-outs) runs on the always-on ``ref_clk_b``, and its word path (checkers, framing, counters) runs on ``wclk_rx``, which stops in idle. All three clocks run at 781.25 MHz and are asynchronous to each other. The dies share only the sideband (``sb_req``, ``sb_cmd``, ``sb_ack``), ``wake_req`` and ``link_up``, and every signal that crosses a clock domain passes a two-flop synchroniser (``sync``). Multi-bit results cross under a four-phase handshake and are held stable until they have been read.

Each lane carries a 64-bit word of 32 symbols per word clock. Symbol s sits at bits [2s+1:2s] and s = 0 is the first on the line. Vectors of several lanes are flat, with lane l at [l*W +: W]. Reset is asynchronous and is released on each clock through its own synchroniser.

.. list-table:: Modules
   :header-rows: 1

   * - Module
     - Clock
     - Function
   * - ``die_a``
     - wclk_tx
     - top of die A
   * - ``die_b``
     - ref_clk_b, wclk_rx
     - top of die B
   * - ``prbs_gen``
     - wclk_tx
     - 64-bit parallel PRBS7 of one lane with its restart marker; Gray to binary level bits
   * - ``prbs_check``
     - wclk_rx
     - self-seeding checker of one lane: errors per word on all bits, and errors per phase on its msb bits, its lsb bits or both
   * - ``framing``
     - wclk_rx
     - finds the rotation of the received word from the restart marker, rotates the word and checks it against the expected PRBS
   * - ``trim_loop``
     - ref_clk_b
     - offset trim of one slicer
   * - ``window_search``
     - ref_clk_b
     - error-free run of a swept code and its centre
   * - ``measure``
     - ref_clk_b, wclk_rx
     - error and ones counts over a number of words, the RX clock's heartbeat, the errored-word counters
   * - ``sequencer``
     - ref_clk_b
     - training, idle and wake of die B, with the time-outs and the failure status
   * - ``sb_request``, ``sb_acknowledge``
     - ref_clk_b, wclk_tx
     - the two sides of the sideband handshake
   * - ``regs_a``, ``regs_b``
     - wclk_tx, ref_clk_b
     - register blocks
   * - ``sync``
     - any
     - two-flop synchroniser

Data
----

The pattern is PRBS7 with the recurrence x[n] = x[n-7] xor x[n-6] (polynomial x^7 + x^6 + 1), taken 64 bits a word in line order. Serial bit 2s of a word is the Gray msb of symbol s (word bit 2s+1) and serial bit 2s+1 its lsb (word bit 2s). Die A converts each Gray pair to binary level bits (b1 = g1, b0 = g1 xor g0), so the levels -3, -1, +1 and +3 leave as 00, 01, 10 and 11. Each lane has its own seed, (19 l mod 127) + 1, so neighbouring lanes do not carry the same bits.

A restart sends one all-zero word (32 symbols at -3) as a marker and then the PRBS from the seed, starting with its first word. PRBS7 never holds more than six zeros in a row, and its msb bits are PRBS7 again, so 16 marker symbols with their msb bits at zero followed by the first 16 symbols of the first word occur only at a restart. The aligner compares the marker symbols on their msb bits alone, because a long run at -3 settles nearer the lower slicer's threshold than any PRBS symbol does, and its lsb bits can fail where the PRBS is error-free. The outer thresholds are centred in the divider's start state that training ran in, and in the other state each phase samples another driver, whose gain can differ by a quarter at ss_cold. On the model at ss_cold a marker compared on all its bits timed out the framing in the other state (see Model, Agreement with the transistor lane). The aligner also requires a one among the 8 bits before the marker, as PRBS always holds one there. Otherwise the zeros of an RX lane that was off, followed by data that happens to pass the seed just then, would pass for the marker and give a wrong rotation that the check after it cannot see. The generators restart after reset, when die A's last driver comes up, and on the sideband's restart command.

Die B's checker seeds itself from the received bits and needs no framing. Because decimating PRBS7 by a power of two gives PRBS7 again, the same recurrence checks all 64 bits in line order and, per phase, the eight msb bits (the middle slicer alone) and the eight lsb bits of that phase's symbols. Symbol s of the received word, before framing rotates it, is decided by slicer phase s mod 4. Note that a self-seeding checker counts one line error up to three times.

Die A
-----

.. list-table:: Ports of ``die_a``
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Function
   * - ``wclk_tx``
     - in
     - 1
     - word clock of die A, from tx_ring
   * - ``rst_n``
     - in
     - 1
     - asynchronous reset, released synchronously
   * - ``tx_word``
     - out
     - LANES*64
     - binary level bits {b1, b0} of each symbol, b1 of symbol s at bit 2s+1. tx_core takes them the other way round, so bit 2s+1 connects to its port w(2s) and bit 2s to w(2s+1)
   * - ``zero``
     - out
     - LANES
     - zero mode of each lane's driver
   * - ``tx_en``
     - out
     - LANES
     - driver bias enable of each lane
   * - ``clk_en``
     - out
     - 1
     - forwarded-clock driver enable
   * - ``bias_en``
     - out
     - 1
     - bias enable of die A
   * - ``tap1``, ``tap2``
     - out
     - LANES*4, LANES*3
     - post-1 and post-2 codes of each lane, from the registers
   * - ``sb_req``, ``sb_cmd``
     - in
     - 1, 2
     - sideband request and command from die B, asynchronous
   * - ``sb_ack``
     - out
     - 1
     - sideband acknowledge to die B
   * - ``wake_req``
     - out
     - 1
     - wake request to die B
   * - ``link_up``
     - in
     - 1
     - from die B: training or wake done and traffic error-free
   * - ``reg_addr``, ``reg_wdata``, ``reg_we``, ``reg_rdata``
     - in, in, in, out
     - 8, 32, 1, 32
     - register bus on ``wclk_tx``

Die A leaves reset powered down, with ``bias_en``, ``clk_en`` and every ``tx_en`` low and the drivers in zero mode. It acts only on sideband commands. Every command other than idle powers the die up first, and idle powers it down. The power level moves one step per word clock, so no supply step exceeds one lane's current: the bias at level 1, the forwarded clock at level 3 and the driver of lane l at level 4 + l. Between the forwarded clock and the first driver the ramp holds for ``DRIVER_WAIT`` word clocks (6 by default), so that die B's RX lanes are up before the restart marker leaves. Power-down takes the same steps in reverse order, without the hold. The generators restart two word clocks after the last driver's step of every power-up, so the last lane's driver carries the marker, and again on the restart command. Die A raises ``sb_ack`` once the command is in effect, that is, at full power (or at zero power for idle) with the mode set and any restart done.

.. list-table:: Sideband commands
   :header-rows: 1

   * - ``sb_cmd``
     - Command
     - Effect on die A
   * - 0
     - zero
     - power up, drivers in zero mode
   * - 1
     - PRBS
     - power up, PRBS
   * - 2
     - restart
     - power up, PRBS, generators restarted with the marker
   * - 3
     - idle
     - power down, codes kept

The handshake is four-phase. Die B sets ``sb_cmd`` one clock before it raises ``sb_req`` and holds it until ``sb_ack`` has fallen. Die A takes the command one clock after it sees the synchronised request, so the command's own synchroniser has settled, and lowers ``sb_ack`` after ``sb_req`` falls. A command that is issued while the previous handshake is still closing waits for it.

Die B
-----

.. list-table:: Ports of ``die_b``
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Function
   * - ``ref_clk_b``
     - in
     - 1
     - always-on control clock
   * - ``wclk_rx``
     - in
     - 1
     - RX word clock from clk_cmos, stopped in idle
   * - ``rst_n``
     - in
     - 1
     - asynchronous reset
   * - ``rx_word``
     - in
     - LANES*64
     - Gray bits {msb, lsb} of each symbol, msb = t1, lsb = t0 xor t2, symbol s from phase s mod 4, msb at bit 2s+1. rx_des gives the msb of symbol s on its port w(2s) and the lsb on w(2s+1), so its w(2s) connects to bit 2s+1 and w(2s+1) to bit 2s
   * - ``trim``
     - out
     - LANES*12*6
     - trim code of slicer k of phase p at index 3p + k
   * - ``thr``
     - out
     - LANES*12*7
     - threshold code, same indexing
   * - ``dly``
     - out
     - LANES*7
     - delay line code, 0 the shortest
   * - ``ptrim``
     - out
     - LANES*4*5
     - phase trim code of phase p of lane l at [5(4l + p) +: 5], 0 the shortest delay; reset 16
   * - ``rx_en``
     - out
     - LANES
     - RX clock and slicer enable of each lane
   * - ``clkpath_en``
     - out
     - 1
     - shared RX clock path enable
   * - ``bias_en_b``
     - out
     - 1
     - bias enable of die B
   * - ``sb_req``, ``sb_cmd``
     - out
     - 1, 2
     - sideband request and command to die A
   * - ``sb_ack``, ``wake_req``
     - in
     - 1, 1
     - from die A, asynchronous
   * - ``link_up``
     - out
     - 1
     - to die A: training or wake done and traffic error-free
   * - ``sleep``
     - in
     - 1
     - host request for idle, a level
   * - ``start``
     - in
     - 1
     - host request to train from the reset codes, on its rising edge
   * - ``state``
     - out
     - 4
     - sequencer state
   * - ``fail``, ``fail_cause``
     - out
     - 1, 4
     - failure status and the state that failed
   * - ``lane_fail``
     - out
     - LANES
     - lanes that failed
   * - ``reg_addr``, ``reg_wdata``, ``reg_we``, ``reg_rdata``
     - in, in, in, out
     - 8, 32, 1, 32
     - register bus on ``ref_clk_b``

Slicer k = 0 is the lower slicer (-2/3 of the outer level), 1 the middle and 2 the upper. Trim (6 bits) and threshold (7 bits) codes are two's complement, and a higher code raises the slicer's threshold, as the slicer testbench measures it (threshold = 2.5 mV x threshold code + 3 mV x trim code). Code 0 is 0 mV.

Training
~~~~~~~~

Training starts from the reset codes on a rising edge of ``start`` or a write to the control register, from any state. Each step that needs the word path asks ``measure`` for one measurement: the RX side skips the settle words (2 by default) after the request so the new codes can settle, then adds up errors and ones over the counted words (4 by default) and hands the sums back. One step takes about 18 cycles of ``ref_clk_b`` with these defaults.

Trim runs with every threshold at zero and die A in zero mode, for all lanes and phases at once. It takes two passes. The first trims the middle and lower slicers while every upper slicer holds a full-scale threshold (+63), so each lsb is t0 alone. The second trims the upper slicers while every lower slicer holds -64, so each lsb is the inverse of t2. A decision is the majority of the 8 symbols per word of its phase over the counted words. The loop starts at code 0 and steps the code away from its first decision, one code per measurement, and stops at the first code where the decision toggles. A loop that reaches +31 or -32 without a toggle fails.

The outer thresholds are then loaded at +-2/3 of the expected outer level (register ``LEVEL``, in threshold steps), with the code clamped to 63, and die A is switched to PRBS. ``LEVEL`` must be written for the channel before ``start``. Its reset value suits a +3 level of 150 mV only, and on a channel with a lower level the loaded thresholds sit at the edge of the outer eyes and the threshold sweep looks for its run near that edge.

Deskew on msb counts errors on the msb bits alone, because the lsb bits are right only once the outer thresholds are. Mismatch can skew the four slicer clocks by more than an eye is wide, and then no delay code opens all four phases at once. Deskew on msb therefore sweeps every lane's delay code from 0 to 127 twice. The first sweep counts phase 0's errors and finds its window nearest ``DLY_GOAL``, which serves only as the reference of the second. The second counts each phase's own errors and finds that phase's window nearest phase 0's, so that the four phases sample the same word. The delay code is set to the mean of the four centres, rounded, which leaves each phase's distance from the mean to its own trim.

The phase trims are then centred one phase after the other, in every lane at once. The phase's trim code is swept from 0 to 31 on that phase's msb errors and set to the centre of the error-free run nearest mid-code 16, while the other phases keep their codes. The outer thresholds are then centred, the upper slicers of every phase over codes 1 to 63 and then the lower slicers over -63 to -1, on the lsb errors of their own phase. Deskew is repeated on all bits of the word, nearest the mean code of the deskew on msb, and the phase trims are centred once more on all bits of their phase.

A search on the errors of one phase sees a quarter of the symbols, so each of its steps takes four measurements, and the step passes only if all four are error-free. This holds for the second sweep of the deskew on msb, the phase trims and the threshold centring. The first sweep and the deskew on all bits take one measurement a step. With the default measurement, training from the start request to ``link_up`` took 51,247 cycles of ``ref_clk_b`` on the logic testbench's typical input, of which about 9,400 went to the search for the other start state (three wakes) and its centring of the phase trims (model, ``tests/cases/model/typical.json``, ``lane_model --train --wake`` run by hand at commit 5e441a5).

Each sweep records the error-free codes and takes the centre of the complete run nearest its reference. A run is complete when failing codes bound it on both sides and it holds at least four codes. Shorter runs are ignored, because at the edge of an eye only a few patterns fail and a short count can miss them all. The phase trims on all bits accept runs of two codes, because a phase's window on all its bits is its narrowest (three to five codes on the typical input, in a replay of one phase's decisions on the model) and four measurements of 64 bits see its edges. The ends of a delay sweep do not count as bounds, because the eye continues past them, while the full-scale end of a threshold DAC and the ends of the phase trim's range do. The centre rounds down, and of two runs at the same distance the lower one is taken. A sweep with no complete run fails.

Framing arms the RX side, waits four cycles so that it is searching, and sends the restart command. In each lane the aligner looks for the marker pattern at each of the 32 symbol offsets of the last two received words (and for the one before it in the word before), takes the rotation from it and from then on rotates every word. A rotation r means that each transmitted word starts at symbol r of a received word and ends in the next one. It then compares every rotated word with the PRBS from the lane's seed, and a lane counts as framed after 8 consecutive correct words. When every lane is framed, training goes on to the divider's other start state (below) and then enters active and raises ``link_up``.

Phase trims per start state
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The RX divider starts in either of its two states at every wake, and the forwarded clock's duty error and period alternation give each state its own slicer-clock lags. On the skew testbench the lags of the two states differ by up to 2.51 ps at ss_hot (nine seeds, schematic). Each lane therefore holds two sets of phase trims: the set in use, which drives ``ptrim``, and the set of the other start state.

The logic sees the state in the framing. The two states sample the line 2 UI apart, so a lane's rotation moves by two symbols between them: bit 1 of the rotation follows the state and bit 0 does not. Which value of bit 1 belongs to which state depends on the lane's latency, so each set is labelled with the rotation bit 1 of its state, and the sequencer never needs the state itself. On the model, over three wakes into each state after training, lane 0's rotation was 18 in divider state 0 and 16 in state 1, and every lane kept one rotation in each state, two symbols from the other (logic testbench, ``rotation_follows_divider_state``).

When the training's framing is done, the trims just trained are labelled with each lane's rotation bit 1, and the other set is loaded with a copy of them. The divider's start state is set by the start of the RX clock path, which the logic cannot choose, so the other state can be reached only through a wake. The sequencer goes through sleep and idle and wakes again, with ``link_up`` low, for at most the number of tries in ``STATE_SEARCH`` (8 by default). After each wake it waits until every lane has found its marker. If every lane's rotation bit differs from the trained one, the phase trims are centred once more on all bits, as in the last step of training, and become the other state's set. If the state is the same, it tries again. When the last try still finds the trained state, training ends with the copy in place and STATUS bit 19 set. A try count of 0 skips the search.

The copy can be too far from the other state's lags for the marker to pass where the eye is narrow. When a lane has not found its marker 24 cycles after the acknowledge during the search, the trims are centred first, in whichever state the divider is, and the marker that is then sent again tells which state that was.

A wake never trains. On wake each lane drives the set it used last until its marker is found. Once the found flag has been high for two cycles of ``ref_clk_b``, so the rotation has crossed, a lane whose rotation bit differs from its set's label exchanges its two sets, and the framing's check of 8 words runs on the set of the present state. A lane that has not found its marker by the first retry tries the other set with the next marker, because the wrong set can lose the marker in a narrow eye.

Idle and wake
~~~~~~~~~~~~~

Active goes to idle while ``sleep`` is high and ``wake_req`` is low. The framing is cleared while the RX clock still runs, die A is sent the idle command, and die B turns off one lane's RX per word clock, then the shared clock path, then its bias. The codes stay in place.

Idle wakes when ``sleep`` is low or ``wake_req`` is high. Die A raises ``wake_req`` when its control register asks for it and holds it until it sees ``link_up``. On wake, die B enables its bias, arms the framing and sends the restart command, which powers die A up in the steps above and restarts its generators at the end. Two word clocks after its bias, die B enables the shared clock path, waits ``CLOCK_WAIT`` word clocks (10 by default) and enables one lane's RX per word clock. Counting the sideband's delay, the marker leaves die A at least 21 + ``DRIVER_WAIT`` word clocks after die B enters wake, and die B's last RX lane is enabled 11 + ``CLOCK_WAIT`` word clocks after it. ``DRIVER_WAIT`` must therefore be at least ``CLOCK_WAIT`` - 10 plus the RX lane's settling time, and the defaults leave six word clocks for that settling. Once die A has acknowledged and the RX word clock is running, the sequencer waits for every lane to be framed, and each lane takes the phase trims of its start state as described above. If a lane is not framed 24 cycles after the acknowledge, it sends the restart command again, and again every 24 cycles until every lane is framed or framing times out. Framed lanes ignore the new marker, and a lane that is not framed yet takes every marker it sees, so a lane whose RX came up late or whose marker or check was hit by noise tries again without upsetting the others.

.. list-table:: Sequencer states
   :header-rows: 1

   * - ``state``
     - Name
     - Time-out (ref_clk_b cycles)
     - Leaves for
   * - 0
     - reset
     - none
     - wake, on start
   * - 1
     - wake
     - 256
     - trim (training) or framing (wake)
   * - 2
     - trim
     - 16383
     - threshold load
   * - 3
     - threshold load
     - 256
     - deskew on msb
   * - 4
     - deskew on msb
     - 65535
     - phase trims
   * - 11
     - phase trims
     - 32767
     - threshold centring after the deskew on msb, framing after the deskew on all bits and in the search for the other start state
   * - 5
     - threshold centring
     - 32767
     - deskew on all bits
   * - 6
     - deskew on all bits
     - 8191
     - phase trims
   * - 7
     - framing
     - 512
     - active, or sleep and phase trims in the search for the other start state
   * - 8
     - active
     - none
     - sleep, or wake on start
   * - 9
     - sleep
     - 256
     - idle
   * - 10
     - idle
     - none
     - wake, at once in the search for the other start state
   * - 15
     - fail
     - none
     - wake, on start

The time-outs leave room for 15 settle and 15 counted words on every step of the longest sweep. A time-out, a trim loop at the end of its range or a sweep without a complete run sets ``fail``, puts the failing state in ``fail_cause`` and the lanes at fault in ``lane_fail`` (every lane not framed, for a framing time-out), and holds the sequencer in fail with its codes and enables as they were. The RX word clock counts as running while its heartbeat (a Gray count that steps every four word clocks) keeps moving, so a forwarded clock that never returns ends in a wake time-out.

Wake
~~~~

The wake sequence follows the order of the architecture's budget. Its fixed steps, in word clocks, are die B's bias (2), its shared clock path (``CLOCK_WAIT``, 10) and its RX lanes (8), then die A's drivers (8), which start ``DRIVER_WAIT`` word clocks after die A's forwarded clock. To these the sideband adds about six word clocks before die A starts, and framing adds the marker's latency through the lane, one word to find it, 8 checked words and about three cycles to bring the result back to ``ref_clk_b``. The wake row of the specification is measured on the model. The logic testbench, run on the model at its typical parameters (``tests/cases/model/typical.json``), saw ``link_up`` 47 word clocks after the wake request, with traffic error-free from 32 word clocks. The phase trims are kept over idle. With each slicer clock's lag 2.5 ps apart between the start states, a wake into either state took that state's own set in 46 to 47 word clocks on the typical input with its post-cursors halved, an eye of about 0.32 UI (logic testbench, ``trims_per_state_halved_post_cursors_trained_in_0`` and ``_1``). In the typical input's own eye of 0.163 UI the set of the previous state loses the first marker, and a wake into the other state took 85 to 86 word clocks. That case is a listed miss (design failures).

Registers
---------

Both register blocks are read combinationally, so ``reg_rdata`` follows ``reg_addr`` within the cycle. Writes take effect on the clock edge while ``reg_we`` is high. Addresses not listed read as zero.

.. list-table:: Die A registers
   :header-rows: 1

   * - Address
     - Name
     - Access
     - Bits
   * - 0x00
     - STATUS
     - read
     - [0] PRBS mode, [2] powered, [3] link_up as synchronised, [4] wake_req, [11:8] power level
   * - 0x01
     - CONTROL
     - read, write
     - [0] wake request: writing 1 sets it, die B's link_up clears it
   * - 0x02
     - DRIVER_WAIT
     - read, write
     - [4:0] word clocks between the forwarded clock and the first driver at power-up; reset 6
   * - 0x10 + l
     - TAPS
     - read, write
     - [3:0] post-1 code, [6:4] post-2 code of lane l; reset 0. Must be written before ``start``, because training does not set them. The lane bench chose 8, 1 at tt, 9, 1 at ss_hot, 7, 1 at ss_cold and 6, 2 at ff_cold (CI run on a clean clone of commit 64870b4), and at the reset value the lane fails at ss_hot (the eye at the slicer input closed at every phase and 33 symbol errors in 172 of PRBS7, run by hand on the schematic before tx_gate's data gates)

.. list-table:: Die B registers
   :header-rows: 1

   * - Address
     - Name
     - Access
     - Bits
   * - 0x00
     - STATUS
     - read
     - [3:0] state, [11:8] fail_cause, [16] fail, [17] link_up, [18] RX word clock running, [19] the other start state was not reached and its phase trims are a copy, [31:24] lane_fail
   * - 0x01
     - CONTROL
     - write
     - [0] writing 1 starts training, as ``start`` does
   * - 0x02
     - LEVEL
     - read, write
     - [6:0] expected outer level in threshold steps; reset 60 (150 mV)
   * - 0x03
     - DLY_GOAL
     - read, write
     - [6:0] reference code of the first deskew; reset 64
   * - 0x04
     - MEASURE
     - read, write
     - [3:0] counted words per measurement, 1 to 15, a write of 0 gives 1; reset 4. [7:4] settle words; reset 2
   * - 0x05
     - CLOCK_WAIT
     - read, write
     - [4:0] word clocks between the shared clock path and the first RX lane; reset 10
   * - 0x06
     - STATE_SEARCH
     - read, write
     - [3:0] most wakes in the search for the other start state, 0 for none; reset 8. Read only: [11:8] wakes the last search made, [23:16] rotation bit 1 of each lane in the state that training ran in
   * - 0x08 + l
     - LANE
     - read
     - [6:0] delay code, [12:8] rotation in symbols, [13] framed, [14] marker found, [15] label of the phase trims in use (rotation bit 1 of their state), [31:16] words with errors while active (saturating) of lane l
   * - 0x10 + l
     - PHASE_TRIMS
     - read, write
     - [4:0], [9:5], [14:10], [19:15] phase trim codes in use, phases 0 to 3 of lane l; reset 16. A write reaches ``ptrim`` one cycle later. Training starts from 16 and overwrites them, and so does a sweep in progress
   * - 0x18 + l
     - OTHER_TRIMS
     - read
     - the phase trims kept for the other start state, same bits; reset 16
   * - 0x40 + 4l + p
     - TRIMS
     - read
     - [5:0], [11:6], [17:12] trim codes of slicers 0, 1 and 2 of phase p, lane l
   * - 0x80 + 4l + p
     - THRESHOLDS
     - read
     - [6:0], [13:7], [20:14] threshold codes of slicers 0, 1 and 2 of phase p, lane l

The errored-word counters run on ``wclk_rx`` and cross to ``ref_clk_b`` in Gray code. They count only while the sequencer is active and are cleared by reset alone. The rotation crosses bit by bit and is valid while the lane is framed.

Verification
------------

``make lint`` runs Verilator 5.046 with ``-Wall`` on both tops and passes with no warning. Three waivers remain, each with its reason beside it in the source: the unused high bits of the 32-bit register bus in both register blocks, and the aligned word of die B, which has no data port yet and is left for the testbench to probe.

``benches/logic/reset_test.py`` builds ``benches/logic/reset_tb.sv`` with both tops in Icarus Verilog 13.0 (``iverilog -g2012``), holds reset for eight clock cycles with every input at a known value, and checks every output bit in reset and 16 cycles after the release. It prints each X or Z bit and the figure ``logic.unknown_outputs``, or ``unknown_outputs`` with ``--bare`` when it runs as part of the logic bench. It fails when Icarus cannot compile or run the testbench or when the log holds no consistent report. A run with its default folder (``build/logic_reset``) on the RTL as it stands checked 2,147 output bits twice and found none unknown (RTL simulation in Icarus). ``benches/logic/test_reset_parse.py`` tests its parser.

A generic synthesis of die B in Yosys 0.69 (``read_slang``, ``synth -flatten``, then ``stat``) gives 60,072 cells, of which 6,504 are flip-flops (run by hand at commit 5e441a5). The same synthesis of the logic with one set of phase trims (commit 8a5a2fa) gives 58,246 cells and 6,309 flip-flops, and the logic before the phase trims gave 53,474 and 6,050. The phase trims added the msb checkers of each phase, the trim codes and their sweep, and the repeated measurements. The second set adds 195 flip-flops (the set itself, the labels and the search's count and flags) and about 1,600 gates, which by a count of their gates should go mostly to the exchange and copy of the sets and to the register reads. A first form that exchanged the sets in two places of the sequencer took 62,743 cells (run by hand). No synthesis per module was run. By a count of their gates, the framing's marker comparison (32 offsets of 64 bits in each lane), the checkers and counters of ``measure`` and the 96 trim loops and 32 window searches of the sequencer should take most of it.

The logic's self-checking testbench closes the loops around the model and is described with the model. Run by hand through ``model/logic_bench.sh`` at commit 555e49c, it ran its 40 cases on the typical input (model) with no failure, three of them listed misses that failed as listed, and found no unknown output after reset. Its case ``marker_on_unequal_drivers`` failed on the logic of commit 32842be, with framing timed out on lane 4 (run by hand). At commit 793dd4e, which had 39 cases, a copy with the planted fault ``tests/faults/logic_window_edge.patch`` applied failed 32 of the 36 cases that are not listed misses, and the three listed misses as well. That run took 3.8 minutes on one core.
