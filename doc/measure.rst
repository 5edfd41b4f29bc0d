Lane measurements
=================

The lane bench turns its ngspice output into figures with six command-line tools in ``measure/``. They are written in C++17 against the standard library only and share one small library (``libmeasure``). Every tool reads plain text files, prints its results on stdout and exits with status 0. On any input that it cannot use (a missing file, option or column, an unparsable line or field, an empty window, too few samples) it prints one line on stderr, starting with the tool's name, prints nothing on stdout and exits with status 1. No figure is ever replaced by a zero or a default.

Figures are printed one per line as ``name = number``. All times given on the command line are in seconds and all voltages in volts.

Building and testing
--------------------

.. code-block:: sh

   cmake -S measure -B build/measure -DCMAKE_BUILD_TYPE=Release
   cmake --build build/measure -j2
   ctest --test-dir build/measure --output-on-failure

The tools land in ``build/measure/`` and the test programs in ``build/measure/tests/``.

Waveform tables
---------------

``word_sample``, ``eye_measure`` and ``supply_energy`` read a table written by ngspice's ``wrdata`` after ``set wr_singlescale`` and ``set wr_vecnames``. The first line holds the column names and the first column must be ``time``. Every following line holds one number per column. Blank lines are skipped. A row with the wrong field count, a field that is not a finite number, a repeated column name or a time that goes backwards makes the tool fail. Column names are matched without regard to case, so ``v(xlane.w0)`` and ``V(XLANE.W0)`` are the same column.

Values between the table's points are interpolated linearly. A threshold crossing is the linearly interpolated time at which a column passes the threshold, and a sample at or above the threshold counts as high.

PRBS7 reference (prbs_words)
----------------------------

The serial bit sequence b(n) is PRBS7 with polynomial x^7 + x^6 + 1 in Fibonacci form. The seed 0x7F (all ones) gives the first seven bits, and every later bit follows from the taps at stages 6 and 7:

.. code-block:: text

   b(n) = 1                          for n = 0 ... 6
   b(n) = b(n-6) xor b(n-7)          for n >= 7

The sequence repeats every 127 bits. Bit n = 64 w + j is bit j of word w, and bit 0 is first in time. The generator is loaded with the seed on word 0, so word 0 always begins with seven ones. Word 0 is ``5f2b9a278a18207f``, and the logic's generator must produce exactly this value on its first word.

Symbol k (k = 0 is sent first) of a word is the Gray pair of bits 2k (msb) and 2k+1 (lsb):

======== ====== ==========================
Gray     Level  Binary level bits (b1 b0)
======== ====== ==========================
00       -3     00
01       -1     01
11       +1     10
10       +3     11
======== ====== ==========================

The binary level bits are b1 = g1 and b0 = g1 xor g0, written back into the same bit positions (b1 at 2k, b0 at 2k+1). The TX logic applies this conversion before the serialiser. Word 0 in binary level bits is ``f529ba2d8a3820d5``.

============ ===========================================================
Option       Meaning
============ ===========================================================
--words N    number of words, at least 1 (required)
--binary     print binary level bits instead of Gray bits
--levels     print the symbol levels (-3, -1, 1, 3) one per line instead
============ ===========================================================

Without ``--levels`` the output is one word per line as 16 hex digits, bit 63 first. ``--binary`` and ``--levels`` cannot be combined.

.. code-block:: sh

   prbs_words --words 40 > sent.hex
   prbs_words --words 40 --binary > tx_words.hex
   prbs_words --words 40 --levels > sent_levels.txt

Word comparison (lane_compare)
------------------------------

``lane_compare`` reads the sent words (Gray bits, as printed by ``prbs_words`` without ``--binary``) and the received words, one word of 16 hex digits per line each. Word i of the received file is counted from 0 at its first line. Received symbol m = 32 i + k is compared with sent symbol m - d, where d is the delay in symbols. The delay is split into the latency in whole words and the rotation within the word:

.. code-block:: text

   d = 32 * latency_words + rotation        rotation = 0 ... 31

The first ``--warmup`` received words are never compared. The search tries every delay from 0 to 32 * warmup + 31 under which each received word after the warm-up overlaps the sent stream. Received symbols whose sent counterpart lies before the first or after the last sent symbol are not compared, so only the first and the last compared word can be partial. The delay with the fewest symbol errors wins. Ties go to the delay that compares more symbols, then to the smaller delay.

======================= ==============================================
Option                  Meaning
======================= ==============================================
--sent FILE             sent words, Gray bits
--received FILE         received words in order
--warmup N              received words skipped at the start (required)
======================= ==============================================

============== ====================================================
Result         Meaning
============== ====================================================
errors         symbol errors over the compared symbols
symbols        number of symbols compared
rotation       rotation in symbols, 0 to 31
latency_words  latency in whole words
============== ====================================================

The tool fails if no received word is left after the warm-up, or if the received words after the warm-up outnumber the sent words by more than a partial word. The warm-up must cover the lane's latency, because a delay larger than 32 * warmup + 31 is never tried. Note that PRBS7 repeats every 127 symbols. Where two delays 127 symbols apart both fit the compared words, the smaller is printed, so the latency and rotation are known only modulo 127 symbols. The error count is not affected.

Received words (word_sample)
----------------------------

``word_sample`` turns the table of the RX word outputs into received words for ``lane_compare``. Bit j of the word is the column ``v(<prefix><j>)``, for example ``v(xlane.w17)`` with ``--prefix xlane.w``. Bits 0 to 31 (the low half) are sampled at the middle of each complete high pulse of the low-half strobe, and bits 32 to 63 at the middle of each complete high pulse of the high-half strobe. A pulse's middle is the mean of its rising and falling crossings of ``--vth``. A pulse that is cut by either end of the table is dropped.

With ``--order low-first`` a word is formed from each low-half sample and the high-half sample that follows it. With ``--order high-first`` it is formed from each high-half sample and the low-half sample that follows it. The strobes must alternate. A half at either end of the record without its partner is dropped, and two strobes of the same half in a row anywhere else make the tool fail.

A bit sampled within ``--guard`` volts of ``--vth`` is undecided and makes the tool fail, because reading it as either value could hide a fault. The guard is 0.2 times ``--vth`` unless it is given.

======================= =====================================================
Option                  Meaning
======================= =====================================================
--wave FILE             ngspice table
--prefix TEXT           text between ``v(`` and the bit number
--strobe-low NAME       column of the low-half strobe, e.g. ``v(slot2)``
--strobe-high NAME      column of the high-half strobe, e.g. ``v(slot6)``
--vth V                 logic threshold for bits and strobes (half of vdd)
--order ORDER           ``low-first`` or ``high-first``
--guard V               undecided band either side of ``--vth`` (optional)
======================= =====================================================

The output is one word per line as 16 hex digits, bit 63 first, and nothing else. The tool fails if no complete word is found.

.. code-block:: sh

   word_sample --wave rx_words.txt --prefix xlane.w --strobe-low 'v(slot2)' \
       --strobe-high 'v(slot6)' --vth 0.35 --order low-first > received.hex
   lane_compare --sent sent.hex --received received.hex --warmup 2

Eye at the slicer input (eye_measure)
-------------------------------------

The sampling instants are the rising crossings of ``--vth`` by each slicer clock, plus the fixed ``--aperture-ps``. Instants that fall within ``--from`` to ``--to`` are kept and merged in time order. Consecutive instants must lie between 0.5 and 1.5 UI apart (UI = 40 ps), because each instant is taken to be the next symbol. A missing phase or a glitching clock therefore makes the tool fail.

The slicer input is the ``--signal`` column, or the difference of the ``--plus`` and ``--minus`` columns. Instant j is assigned to sent symbol j + offset, where the offset is the one whose sent levels give the highest correlation coefficient with the sampled voltages. Ties go to the smaller offset. Each of the four levels must have at least one sample.

For each eye, between levels -3 and -1 (low), -1 and +1 (mid) and +1 and +3 (high), the height is the smallest sample of the upper level minus the largest sample of the lower level. A closed eye has a negative height, which is printed as it is.

For the width every instant is shifted by a common tau, scanned from -0.5 UI to +0.5 UI in steps of 0.5 ps, and the heights are taken again. An eye's width is the contiguous range of tau around 0 where its height is positive. Each edge is placed by linear interpolation between the last positive and the first non-positive step, and an eye that stays open to the end of the scan is cut at 0.5 UI. An eye that is closed at tau = 0 has a width of 0. Every shifted instant must lie inside the table.

Each slicer clock's own eye is taken from its own instants alone, unshifted, with the levels that the common alignment assigned. Its heights and level means are formed as for the common eye, so a phase whose clusters sit apart from the others' shows an eye larger than the common one. Every clock must have at least one sample of each level in the window. The phase with the smallest eye is printed as its index in ``--clocks`` (the first clock is phase 0), and of equal eyes the first is taken.

The eye scan moves every instant by the same offset, so every phase's slicer clock moves together, from -10 to +10 ps (the central half of the UI) in 1 ps steps. At each offset it takes the smallest of the three heights with the levels assigned at offset 0. ``--scan`` writes it as a CSV file with the header line ``offset_ps,height_mv`` and one row an offset, in the same form as the model's ``--eye-scan`` output.

=========================== ===========================================================
Option                      Meaning
=========================== ===========================================================
--wave FILE                 ngspice table
--signal NAME               differential slicer input, or
--plus NAME, --minus NAME   the two sides of the input, whose difference is taken
--clocks NAMES              comma-separated slicer clock columns
--vth V                     clock threshold
--aperture-ps PS            offset added to every clock crossing (optional, 0 if not given)
--levels FILE               sent levels, one per line, as from ``prbs_words --levels``
--from T, --to T            window for the sampling instants
--scan FILE                 eye scan against sampling time, written as CSV (optional)
=========================== ===========================================================

========================= ==================================================
Result                    Meaning
========================= ==================================================
eye_height_mv             smallest of the three heights
eye_height_low_mv         height of the -3/-1 eye
eye_height_mid_mv         height of the -1/+1 eye
eye_height_high_mv        height of the +1/+3 eye
eye_width_ui              smallest of the three widths
eye_width_low_ui          width of the -3/-1 eye
eye_width_mid_ui          width of the -1/+1 eye
eye_width_high_ui         width of the +1/+3 eye
samples                   number of sampling instants
offset_symbols            sent symbol of the first instant
correlation               correlation coefficient at that offset
mean_m3_mv                mean sample of level -3
mean_m1_mv                mean sample of level -1
mean_p1_mv                mean sample of level +1
mean_p3_mv                mean sample of level +3
phaseP_eye_height_mv      smallest of the three heights of clock P's own eye
phaseP_mean_m3_mv         mean sample of level -3 at clock P, likewise ``_m1``, ``_p1``, ``_p3``
phaseP_samples            number of clock P's instants
phase_eye_height_min_mv   smallest of the clocks' own eyes
phase_eye_worst           index of that clock
========================= ==================================================

Eye scans compared (eye_scan_compare)
-------------------------------------

``eye_scan_compare`` reads the transistors' eye scan and the model's, both as CSV with the header line ``offset_ps,height_mv``, one row an offset in rising order. Both must hold the same offsets (to 0.001 ps) and a row at offset 0. The difference at each offset is the model's height minus the transistors', taken as a magnitude, and the largest over the scan is printed with its offset. Where two offsets tie, the first is kept. The error in percent is that largest difference over the transistors' height at offset 0, which must be positive.

A header other than ``offset_ps,height_mv``, a row without exactly two numbers, a blank line between rows or an offset that does not rise makes the tool fail.

======================= ==============================================
Option                  Meaning
======================= ==============================================
--transistors FILE      eye scan of the transistor run
--model FILE            eye scan of the model
======================= ==============================================

========================== =====================================================
Result                     Meaning
========================== =====================================================
eye_scan_difference_mv     largest difference of the two heights, mV
eye_scan_worst_offset_ps   offset of that difference, ps
eye_scan_reference_mv      transistors' height at offset 0, mV
model_scan_error_pct       largest difference in percent of that height
========================== =====================================================

Supply energy and ripple (supply_energy)
----------------------------------------

ngspice reports the current of a voltage source as the current flowing into its + terminal, so a source that delivers power shows a negative current. Each supply is given as a pair of columns, the source's current and the voltage at its + terminal, and delivers the power -v i. A source that absorbs power counts as negative.

The summed power is formed at every point of the table and integrated by the trapezoid rule over the table's own time points, which may be unevenly spaced. The values at ``--from`` and ``--to`` are interpolated. The energy per bit is the energy over the window divided by the bits in it (bit rate times window length).

The ripple of a column is its peak-to-peak value over the same points, with the interpolated ends included. ``ripple_mv`` is the largest over the ``--ripple`` columns.

======================= =========================================================
Option                  Meaning
======================= =========================================================
--wave FILE             ngspice table
--supplies PAIRS        comma-separated ``current:voltage`` pairs, e.g. ``i(vsupa):v(vdda_src)``
--from T, --to T        window, inside the table
--bit-rate R            bits per second (50e9 for one lane)
--ripple NAMES          comma-separated columns whose peak-to-peak is taken
======================= =========================================================

==================== ======================================================
Result               Meaning
==================== ======================================================
energy_pj            energy per bit over the window, pJ
power_mw             mean delivered power, mW
ripple_mv            largest peak-to-peak of the ``--ripple`` columns, mV
power_N_mw           mean power of the Nth supply pair, in the given order
ripple_N_mv          peak-to-peak of the Nth ripple column
==================== ======================================================

Tests
-----

Each library function has its own case programs and each tool is also run on small files in ``tests/cases/measure/``. The cases check known answers tight enough to show a factor of 2, a swapped edge or a swapped sign, pick the worst both ways round, and feed missing or garbled inputs that must fail.

One case fails and is kept as a listed miss. ``test_compare.wrong_stream`` compares the bit-inverted copy of a delayed stream and expects every whole received word after the warm-up (224 symbols) to be compared. The fewest-errors rule instead picks a delay that compares 193 symbols with 143 errors, because a delay that compares fewer symbols also collects fewer errors. The error count of a correct stream is not affected.
