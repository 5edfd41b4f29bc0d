"""Decks of the lane bench: the whole lane, the analog path for the characterisation, and the clock path."""
import pathlib
import sys

import hierarchy
from spice import ROOT, BenchError, tool

sys.path.insert(0, str(ROOT / "standins"))
sys.path.insert(0, str(ROOT / "benches" / "delay"))
import one_phase  # noqa: E402

UI = 40e-12
SLOT = 160e-12
WORD = 1.28e-9
BIT_RATE = 50e9
ASSEMBLIES = ["tx_core", "tx_line", "tx_clock", "rx_clock", "rx_lane_clock", "rx_lane_load", "rx_data"]
THRESHOLD_LSB = 2.5e-3
TRIM_LSB = 3e-3
# the lane starts from its operating point with supplies, codes and enables at their values, as after
# training; the bench phases start here
PHASE_START = 100e-12
# the PRBS run holds every storage loop at a level its input agrees with, so its phases start sooner
PRBS_PHASE_START = 40e-12
# with behavioural receivers the slot ring leaves reset this long before the first symbol is launched, once
# the slicer clocks run; on transistors the ring holds its token from the operating point instead
RX_RESET_LEAD = 0.7e-9
# slot that holds the receiver ring's token at the operating point. The ring's first step comes about 0.5 ns
# after the phases start; from slot 5 received word 1 started with sent symbol 5 at tt (rotation 27), which
# the slicers decided in their first two periods. From slot 1 each word boundary comes four slots later, so
# word 1 starts 16 symbols later and the run lasts 640 ps longer, where a whole warm-up word more would cost
# 1.28 ns
RX_TOKEN_SLOT = 1
# slots by which the last compared word's strobe comes later than from slot 5
RX_TOKEN_LAG = (5 - RX_TOKEN_SLOT) % 8
# a bench load on each die's supply carries the running current less the operating point's, in mA, and
# is taken off as the die's clocks start; without it the step of about 10 mA rings the package inductance
# against the decap for about 3 ns (Q of about 39), and the compared symbols would sit in that ring. The tt
# and ss_cold pairs add the errors that their PRBS runs printed with junction loads and the spine's
# drivers; ss_hot and ff_cold are scaled by tt's ratios until a run of theirs prints its own
SUPPLY_PRELOAD = {"tt": (15.2, 13.5), "ss_hot": (12.3, 11.3), "ss_cold": (13.2, 11.6), "ff_cold": (19.1, 16.3)}
# the preload falls in steps (share, begin and end after the phases start) as each die's own current rises.
# Die B's clock path draws about 83% of its running current from about 0.2 ns and the rest once the slicer
# clocks run; taken off whole by 0.22 ns, its load left die B 2.3 mA short until 0.7 ns at tt, which rang
# both supplies at 7 mV peak to peak where the compared symbols start
PRELOAD_OFF = {"a": [(1.0, 0.03e-9, 0.15e-9)], "b": [(0.83, 0.10e-9, 0.22e-9), (0.17, 0.38e-9, 0.70e-9)]}
# the largest time step must stay below a deciding latch's regeneration time, because ngspice's charge
# tolerance (1e-14 C) is above every node's charge and never shortens the step; 2 ps lost a slicer decision
MAX_STEP = 1e-12
# the PRBS run takes 1.5 ps, which cuts its Newton iterations a nanosecond by a quarter and moves the slicer
# clocks' edges by about 0.4 ps against 1 ps; a slicer alone at ff_cold stopped with a time step too small
# at 2 ps and decided inputs of 0.1 mV correctly at 1.75 ps
PRBS_MAX_STEP = 1.5e-12
# at ff_cold the PRBS run stopped with a time step too small at 1.5 ps, on a singular matrix at the inner
# source node of a MOS capacitor of the delay line or phase trim while a slicer clock switches; the cause
# is not found, so the run takes 1 ps there, which costs about a third more
PRBS_CORNER_STEP = {"ff_cold": 1e-12}
# the other lanes' loads on the spine as one instance of seven, which drops only their own mismatch
SPINE_LOAD = "xspine1 rph0 rph1 rph2 rph3 vddb 0 rx_lane_load lanes=7"
# the slicer DACs' reference (low impedance) and the driver's reference for its replica resistor
VREF_RX = 0.65
VREF_TX = 0.42
# PRBS run: idle words ahead of the PRBS, PRBS words sent, received words skipped before the comparison, and words compared
IDLE_WORDS = 0
# the serialiser's streams change this long after the bench phase that launches them
STREAM_DELAY = 50e-12
SENT_WORDS = 6
WARMUP_WORDS = 1
COMPARED_WORDS = 4



# stimulus

def words_from_tool(count, binary=False):
    text = tool("prbs_words", "--words", count, *(["--binary"] if binary else []))
    words = [int(line, 16) for line in text.split()]
    if len(words) != count:
        raise BenchError(f"prbs_words gave {len(words)} words, not {count}")
    return words


def symbols_of(words):
    """Binary level bits (b1 b0) of each symbol, symbol 0 of word 0 first."""
    return [((word >> (2 * k)) & 1) << 1 | ((word >> (2 * k + 1)) & 1) for word in words for k in range(32)]


def levels_of(gray_words):
    table = {0b00: -3, 0b01: -1, 0b11: 1, 0b10: 3}
    return [table[((word >> (2 * k)) & 1) << 1 | ((word >> (2 * k + 1)) & 1)] for word in gray_words for k in range(32)]


def words_from_symbols(symbols):
    words = []
    for start in range(0, len(symbols), 32):
        word = 0
        for k, symbol in enumerate(symbols[start:start + 32]):
            word |= ((symbol >> 1) & 1) << (2 * k) | (symbol & 1) << (2 * k + 1)
        words.append(word)
    return words


def pwl(points):
    return " ".join(f"{time * 1e12:.2f}p {value:.4g}" for time, value in points)


def without_breakpoints(line, vdd):
    """A PWL voltage source line as a behavioural source of the same waveform, which sets no breakpoints;
    any other line is returned as it is."""
    words = line.split(None, 3)
    if len(words) < 4 or not words[0].upper().startswith("V") or not words[3].lower().startswith("pwl("):
        return line
    values = []
    for word in words[3][4:].rstrip(")").split():
        if word == "{vdd}":
            values.append(vdd)
        else:
            values.append(float(word[:-1]) * 1e-12 if word.endswith("p") else float(word))
    if len(values) < 2 or len(values) % 2:
        raise BenchError(f"source {words[0]} has an odd PWL list")
    # a behavioural PWL extends its last segment past its last point, so the last value is held for a second
    values += [values[-2] + 1.0, values[-1]]
    return f"B{words[0][1:]} {words[1]} {words[2]} v = pwl(time, {', '.join(f'{value:.6g}' for value in values)})"


def bit_sources(words, initial, first_change, vdd, edge=20e-12):
    """One PWL source a word bit, through 200 ohm; word n holds from first_change + n*WORD."""
    lines = []
    for bit in range(64):
        level = vdd * ((initial >> bit) & 1)
        points = [(0.0, level)]
        for number, word in enumerate(words):
            value = vdd * ((word >> bit) & 1)
            if value != level:
                start = first_change + number * WORD
                points += [(start, level), (start + edge, value)]
                level = value
        lines.append(f"Vw{bit} ws{bit} 0 pwl({pwl(points)})")
        lines.append(f"Rw{bit} ws{bit} w{bit} 200")
    return lines


# the neighbours of lane 0 in the logic's numbering, agg1 the lower (the model's lane l - 1) and agg2 the upper
NEIGHBOUR_LANES = {"agg1": 7, "agg2": 1}
PRBS_PERIOD = 127


def lane_seed(lane):
    """Seed of a lane's generator in die A's logic."""
    return (19 * lane) % 127 + 1


def generator_levels(seed, count):
    """Levels of the first count symbols that die A's generator sends from seed after a restart, marker word
    left out: x[n] = x[n-7] xor x[n-6] from the seed's seven bits (bit 0 oldest), paired msb first."""
    if not 0 < seed < 128:
        raise BenchError(f"seed {seed} is no non-zero 7-bit seed")
    bits = [(seed >> bit) & 1 for bit in range(7)]
    while len(bits) < 7 + 2 * count:
        bits.append(bits[-7] ^ bits[-6])
    table = {(0, 0): -3, (0, 1): -1, (1, 1): 1, (1, 0): 3}
    return [table[bits[7 + 2 * symbol], bits[8 + 2 * symbol]] for symbol in range(count)]


def neighbour_levels(count):
    """Each neighbour's levels from the lane's first symbol on, repeating every PRBS7 period."""
    found = {}
    for name, lane in NEIGHBOUR_LANES.items():
        period = generator_levels(lane_seed(lane), PRBS_PERIOD)
        found[name] = [period[number % PRBS_PERIOD] for number in range(count)]
    return found


def aggressor_sources(name, levels, start, vdd):
    """A neighbour pair driven through 50 ohm per side at the victim's launch swing, 10 ps edges."""
    common = vdd - 0.32
    points_p, points_n, previous = [(0.0, common)], [(0.0, common)], 0
    for number, level in enumerate(levels):
        if level != previous:
            at = start + number * UI
            points_p += [(at, common + previous / 3 * 0.25), (at + 10e-12, common + level / 3 * 0.25)]
            points_n += [(at, common - previous / 3 * 0.25), (at + 10e-12, common - level / 3 * 0.25)]
            previous = level
    return [f"V{name}p {name}sp 0 pwl({pwl(points_p)})", f"R{name}p {name}sp {name}p 50",
            f"V{name}n {name}sn 0 pwl({pwl(points_n)})", f"R{name}n {name}sn {name}n 50"]


# decks

COPIES = " ".join(f"{kind}_b{bit}_{driver}" for driver in range(4) for kind in ("main", "post1", "post2") for bit in (1, 0))


class Lane:
    """Timing of the bench, from the serialiser's and deserialiser's documented behaviour.

    In traffic wclk_tx rises about 50 ps after the ph0 edge that moves the TX ring's token into slot 4,
    a word is taken when its bits change 0 to 560 ps after that, and symbol k of it opens its main window
    960 ps + 40k ps after that edge. The decks start with the token in slot 0 and the first word in the
    serialiser's low bank, as four slots after wclk_tx rose, so symbol k of the first word opens 160 ps +
    40k ps after the first ph0 edge and the second word is taken after the third.
    """

    def __init__(self, params, standins, phase_start=PHASE_START):
        self.params = params
        self.vdd = params["vdd"]
        self.standins = standins
        self.phase_start = phase_start
        self.first_symbol = self.phase_start + SLOT
        self.second_word_change = self.phase_start + 3 * SLOT + 50e-12 + 280e-12
        self.rx_reset_end = self.first_symbol - RX_RESET_LEAD
        self.preload_end = self.phase_start + max(end for steps in PRELOAD_OFF.values() for _, _, end in steps)
        # the deserialiser holds the low half of its word during slots 4..7 and the high half during 0..3.
        # The high half is read in the slot after its last latch closed, so the run ends a slot after the last
        # compared word. The low half is read in slot 6, because the ring's first, partial turn starts from
        # RX_TOKEN_SLOT and its warm-up word needs a low-half strobe
        self.low_half_slot = 6
        self.high_half_slot = 0
        self.symbols = []
        # the neighbours send their first symbol this long after the lane's own first window opens, so
        # that both reach the pads together; the characterisation measures it
        self.neighbour_delay = 0.0
        # every deck of the bench starts the RX divider in state 0 (divider_state), and the runs whose
        # waves are read check it
        self.divider_state = 0

    def symbol_time(self, number):
        return self.first_symbol + number * UI

    def includes(self, folder, header, netlist, codes):
        lines = [f".include {header}", f".include {netlist}"]
        if self.standins:
            import standins
            makers = {"tx_core": lambda: standins.tx_core(self.vdd, self.symbol_time, self.symbols),
                      "tx_line": lambda: standins.tx_line(self.vdd),
                      "tx_clock": lambda: standins.tx_clock(self.vdd),
                      "rx_clock": lambda: standins.rx_clock(self.vdd),
                      "rx_lane_clock": lambda: standins.rx_lane_clock(self.vdd, 20e-12 + codes["delay"] * 0.87e-12),
                      "rx_lane_load": standins.rx_lane_load,
                      "rx_data": lambda: standins.rx_data(self.vdd, codes["threshold_volts"])}
            written = folder / "standins.spice"
            written.write_text("\n".join(makers[name]() for name in self.standins))
            lines.append(f".include {written}")
        lines += [f".include {path}" for path in sorted((ROOT / "circuits" / "assembly").glob("*.sp")) if path.stem not in self.standins]
        lines.append(f".include {ROOT / 'channel' / 'channel.sp'}")
        return lines

    def deck(self, title, folder, header, netlist, symbols, initial, codes, stop, probes, output, quiet_neighbours=False):
        """The whole lane on transistors, from an operating point with the first word in the serialiser, the
        receiver's ring running and the supplies carrying their running current. initial is the word sent
        before the first, whose high half the serialiser's high bank holds."""
        vdd = self.vdd
        self.symbols = symbols
        lines = [f"* {title}", *self.includes(folder, header, netlist, codes), ""]
        lines += self.supplies_and_phases(codes, until=stop)
        lines += self.supply_preload()

        # both rings run from their held tokens; the behavioural receiver's ring leaves reset instead
        lines += ["Vrst rsts 0 0", "Rrst rsts rst 200"]
        if "rx_data" in self.standins:
            end = self.rx_reset_end
            lines.append(f"Vrst_rx rst_rxs 0 pwl(0 {{vdd}} {end * 1e12:.1f}p {{vdd}} {end * 1e12 + 20:.1f}p 0)")
        else:
            lines.append("Vrst_rx rst_rxs 0 0")
        lines.append("Rrst_rx rst_rxs rst_rx 200")
        words = words_from_symbols(symbols)
        lines += bit_sources(words[1:], words[0], self.second_word_change, vdd)

        # die A
        wordbits = " ".join(f"w{bit}" for bit in range(64))
        lines.append(f"xtxcore ph_in0 ph_in1 ph_in2 ph_in3 rst {wordbits} ph0 ph1 ph2 ph3 phb0 phb1 phb2 phb3 wclk_tx {COPIES} vdda 0 tx_core")
        lines += self.line_and_channel(quiet_neighbours)

        # die B
        thresholds = " ".join(f"thr_{p}_{s}_{b}" for p in range(4) for s in range(3) for b in range(7))
        trims = " ".join(f"trim_{p}_{s}_{b}" for p in range(4) for s in range(3) for b in range(6))
        received = " ".join(f"rw{bit}" for bit in range(64))
        slots = " ".join(f"slot{slot}" for slot in range(8))
        lines.append(f"xrxdata inp inn sclk0 sclk1 sclk2 sclk3 ring_clk rst_rx vref_rx {thresholds} {trims} {received} {slots} vddb 0 rx_data")

        # every corner of a PWL source is a breakpoint, after which ngspice restarts at a tenth of the step, so
        # the sources are behavioural with the same corners; that took a fifth of the time points
        lines = [without_breakpoints(line, vdd) for line in lines]
        # the first Newton solve of the whole lane meets a singular matrix at a device's inner node, and dynamic
        # gmin stepping then ran for over 50 CPU minutes where source stepping converges in about 200 iterations
        return self.finish(lines, folder, header, netlist, codes, stop, probes, output, source_stepping=True,
                           max_step=PRBS_CORNER_STEP.get(self.params.get("corner"), PRBS_MAX_STEP),
                           states=self.start_states(words[0], initial), outputs=self.ring_outputs())

    def ring_outputs(self):
        """The receiver ring's slot outputs at the operating point. With its token held through its flops' storage
        alone, source stepping failed at ss_cold; with the slot outputs held as well it converged."""
        if "rx_data" in self.standins:
            return {}
        return {f"slot{slot}": float(slot == RX_TOKEN_SLOT) for slot in range(8)}

    def start_states(self, first_word, previous_word):
        """Held nodes that differ from the storage's rest, as the rings and the serialiser stand four slots after
        wclk_tx rose. The flops' clocks are low at the operating point on die A and their inverse is low on
        die B, so every master follows its input and every slave holds its state; each master is held at its
        input's level, because a held node that fights its driver stopped source stepping at ss_cold.

        On die A the ring holds its token in slot 0, the late select of slot 0 is set, the serialiser's low
        bank holds the first word's low half, the high bank the previous word's high half, and the stream
        flops' masters hold the symbols 0 to 2 and the previous word's symbol 31 that slot 0 selects. The high
        bank opens in slots 1 and 2 and takes the first word's high half from the word bits. The receiver's
        ring holds its token in RX_TOKEN_SLOT."""
        def bit(number, word=first_word):
            return float((word >> number) & 1)

        states = {}
        if "tx_core" not in self.standins:
            states.update({"xtxcore.xring.xs0.s": 0.0, "xtxcore.xring.xs1.m": 1.0,
                           "xtxcore.xser.xlate0.m": 1.0, "xtxcore.xser.xlate0.s": 0.0})
            for number in range(64):
                states[f"xtxcore.xser.xl{number}.x"] = bit(number) if number < 32 else bit(number, previous_word)
            for driver in range(3):
                states[f"xtxcore.xser.xf1_{driver}.m"] = bit(2 * driver)
                states[f"xtxcore.xser.xf0_{driver}.m"] = bit(2 * driver + 1)
            states["xtxcore.xser.xf1_3.m"] = bit(62, previous_word)
            states["xtxcore.xser.xf0_3.m"] = bit(63, previous_word)
        if "rx_data" not in self.standins:
            states[f"xrxdata.xring.xs{RX_TOKEN_SLOT}.s"] = 0.0
            states[f"xrxdata.xring.xs{(RX_TOKEN_SLOT + 1) % 8}.m"] = 1.0
        return states

    def supply_preload(self):
        """Bench loads of the running current on both dies' supplies, taken off as the clocks start."""
        corner = self.params.get("corner")
        if corner not in SUPPLY_PRELOAD:
            print(f"note: no supply preload for corner {corner}, so the tt values are used")
        lines = []
        for die, current in zip("ab", SUPPLY_PRELOAD.get(corner, SUPPLY_PRELOAD["tt"])):
            if abs(sum(share for share, _, _ in PRELOAD_OFF[die]) - 1) > 1e-9:
                raise BenchError(f"die {die}'s preload steps do not add up to its whole load")
            level = current * 1e-3
            points = [(0.0, level)]
            for share, begin, end in PRELOAD_OFF[die]:
                points += [(self.phase_start + begin, level), (self.phase_start + end, max(level - share * current * 1e-3, 0.0))]
                level = points[-1][1]
            points.append((points[-1][0] + 1, 0.0))
            lines.append(f"Bpre{die} vdd{die} 0 i = pwl(time, {', '.join(f'{at:.4g}, {value:.4g}' for at, value in points)})")
        return lines

    def pulse_deck(self, title, folder, header, netlist, symbols, background, stop, probes, output, neighbours=None, taps=(0, 0)):
        """The analog path alone, for the characterisation: the driver line fed with retimed copies, the
        forwarded clock, both channels with their neighbours and the receiver's clock path down to the twelve
        slicers.

        Each copy comes from a source through 200 ohm with 20 ps edges and changes 60 ps before its window
        opens at the phase source, as a retime flop two phases ahead delivers it. neighbours maps agg1 and
        agg2 to their level sequences from the first symbol on. The slicers carry their threshold networks'
        load on the aux nodes, and their outputs see one gate each.
        """
        vdd = self.vdd
        codes = {**default_codes(), "post1": taps[0], "post2": taps[1]}
        lines = [f"* {title}", *self.includes(folder, header, netlist, codes), ""]
        lines += self.supplies_and_phases(codes)

        # retimed copies of the four drivers
        for driver in range(4):
            for module, kind in enumerate(("main", "post1", "post2")):
                for bit in (1, 0):
                    level = vdd * ((background >> bit) & 1)
                    points = [(0.0, level)]
                    for number in range(driver, len(symbols), 4):
                        value = vdd * ((symbols[number] >> bit) & 1)
                        if value != level:
                            change = self.symbol_time(number + module) - 60e-12
                            points += [(change, level), (change + 20e-12, value)]
                            level = value
                    net = f"{kind}_b{bit}_{driver}"
                    lines += [f"V{net} {net}s 0 pwl({pwl(points)})", f"R{net} {net}s {net} 200"]

        # die A: the TX clock buffer under its path in the lane deck (xtxcore.xclkbuf), so that its devices
        # draw the lane deck's mismatch; the gates stand in for the ring, serialiser and retime loads
        lines += [".subckt pulse_tx_core ph_in0 ph_in1 ph_in2 ph_in3 ph0 ph1 ph2 ph3 phb0 phb1 phb2 phb3 vdd vss",
                  "Xclkbuf ph_in0 ph_in1 ph_in2 ph_in3 ph0 ph1 ph2 ph3 phb0 phb1 phb2 phb3 clk0 clk1 clk2 clk3 vdd vss tx_clkbuf",
                  *(f"Xclkload{index} clk{index} clkl{index} vdd vss inv nf=4" for index in range(4)),
                  *(f"Cw_clk{index} clk{index} vss {{cwire}}" for index in range(4)), ".ends",
                  "xtxcore ph_in0 ph_in1 ph_in2 ph_in3 ph0 ph1 ph2 ph3 phb0 phb1 phb2 phb3 vdda 0 pulse_tx_core"]
        channel = self.line_and_channel(True)
        if neighbours:
            sources = {name: aggressor_sources(name, levels, self.first_symbol, vdd) for name, levels in neighbours.items()}
            for name, replacement in sources.items():
                names = {line.split()[0] for line in replacement}
                if not names <= {line.split()[0] for line in channel}:
                    raise BenchError(f"the lane deck has no neighbour sources named {name}")
                channel = [line for line in channel if line.split()[0] not in names] + replacement
        # the other lanes' spine loads as one instance of seven, which drops only their own mismatch
        spine = [line for line in channel if line.startswith("xspine")]
        if len(spine) != 7:
            raise BenchError(f"the lane deck puts {len(spine)} lanes' loads on the spine, not seven")
        lines += [line for line in channel if not line.startswith("xspine")] + [f"{spine[0]} lanes={len(spine)}"]

        # die B: the twelve slicers with their loads
        lines += slicer_load()
        for phase in range(4):
            lines.append(f"xph{phase} inp inn sclk{phase} vddb 0 slicer_load")
        lines.append("xringload ring_clk ring_clkb vddb 0 inv nf=4")
        # source stepping finds the operating point in about 140 Newton iterations where dynamic gmin stepping
        # took about 1,270
        return self.finish(lines, folder, header, netlist, codes, stop, probes, output, source_stepping=True)

    def supplies_and_phases(self, codes, until=None):
        """Both dies' supply networks, the four bench phases, and the static codes and references. With until,
        each phase is a PWL source of the same pulses up to that time."""
        vdd = self.vdd
        lines = []
        for die in ("a", "b"):
            lines += [f"Vsup{die} vsrc{die} 0 {{vdd}}", f"Lpkg{die} vsrc{die} vdd{die} 0.3n",
                      f"Rdec{die} vdd{die} dec{die} {{0.1*rfactor}}", f"Cdec{die} dec{die} 0 {{20p*cfactor}}"]
        for index in range(4):
            start = self.phase_start + index * UI
            if until is None:
                lines.append(f"Vph{index} phs{index} 0 pulse(0 {{vdd}} {start * 1e12:.1f}p 10p 10p 70p 160p)")
            else:
                points = [(0.0, 0.0)]
                while start < until:
                    points += [(start, 0.0), (start + 10e-12, vdd), (start + 80e-12, vdd), (start + 90e-12, 0.0)]
                    start += SLOT
                lines.append(f"Vph{index} phs{index} 0 pwl({pwl(points)})")
            lines.append(f"Rph{index} phs{index} ph_in{index} 50")
            # the source's own 5 fF: 50 ohm straight into a gate is a femtosecond node that stopped the
            # characterisation at ff_cold with a time step too small
            lines.append(f"Cph{index} ph_in{index} 0 5f")

        statics = {"zero": 0, "tx_en": vdd, "clk_en": vdd, "rx_clk_en": vdd, "rx_en": vdd}
        for bit in range(4):
            statics[f"tap1_{bit}"] = vdd * ((codes["post1"] >> bit) & 1)
        for bit in range(3):
            statics[f"tap2_{bit}"] = vdd * ((codes["post2"] >> bit) & 1)
        for bit in range(7):
            statics[f"dly{bit}"] = vdd * ((codes["delay"] >> bit) & 1)
        for phase in range(4):
            for bit in range(5):
                statics[f"ptrim_{phase}_{bit}"] = vdd * ((codes["ptrim"][phase] >> bit) & 1)
        for phase in range(4):
            for slicer in range(3):
                for bit in range(7):
                    statics[f"thr_{phase}_{slicer}_{bit}"] = vdd * ((codes["threshold"][phase][slicer] >> bit) & 1)
                for bit in range(6):
                    statics[f"trim_{phase}_{slicer}_{bit}"] = vdd * ((codes["trim"][phase][slicer] >> bit) & 1)
        for node, value in statics.items():
            lines += [f"V{node} {node}s 0 {value:.4g}", f"R{node} {node}s {node} 1k"]
        lines += [f"Vvref vrefs 0 {VREF_TX}", "Rvref vrefs vref 10", f"Vvref_rx vref_rxs 0 {VREF_RX}", "Rvref_rx vref_rxs vref_rx 10"]
        return lines

    def line_and_channel(self, quiet_neighbours):
        """Driver line, forwarded clock, package channels with both neighbours, and die B's clock path with
        seven more lanes' loads on its spine."""
        taps = "tap1_0 tap1_1 tap1_2 tap1_3 tap2_0 tap2_1 tap2_2"
        lines = [f"xtxline ph0 ph1 ph2 ph3 phb0 phb1 phb2 phb3 {COPIES} zero tx_en vref {taps} outp outn vdda 0 tx_line",
                 "xtxclock ph0 ph1 ph2 ph3 phb0 phb1 phb2 phb3 clk_en vref clkp clkn vdda 0 tx_clock",
                 "xchannel agg1p agg1n outp outn agg2p agg2n agg1p_far agg1n_far inp inn agg2p_far agg2n_far 0 chan_lane",
                 "xclockchannel clkp clkn clkp_far clkn_far 0 chan_pair"]
        sequences = neighbour_levels(0 if quiet_neighbours else len(self.symbols))
        start = self.symbol_time(32 * IDLE_WORDS) + self.neighbour_delay
        # the neighbours' far ends sit on a supply of their own, so the lane's energy carries none of it
        lines.append("Vsupn vddn 0 {vdd}")
        for name, levels in sequences.items():
            lines += aggressor_sources(name, levels, start, self.vdd)
            lines.append(f"x{name}term {name}p_far {name}n_far vddn 0 rx_term")
        lines.append("xrxterm inp inn vddb 0 rx_term")
        lines.append("xrxclock clkp_far clkn_far rx_clk_en rph0 rph1 rph2 rph3 wclk_rx vddb 0 rx_clock")
        for index in range(1, 8):
            lines.append(f"xspine{index} rph0 rph1 rph2 rph3 vddb 0 rx_lane_load")
        delays = " ".join(f"dly{bit}" for bit in range(7))
        trims = " ".join(f"ptrim_{phase}_{bit}" for phase in range(4) for bit in range(5))
        lines.append(f"xrxlaneclock rph0 rph1 rph2 rph3 {delays} {trims} rx_en sclk0 sclk1 sclk2 sclk3 ring_clk vddb 0 rx_lane_clock")
        return lines

    def finish(self, lines, folder, header, netlist, codes, stop, probes, output, source_stepping=False, max_step=MAX_STEP,
               states=None, outputs=None):
        """Holds on the bistable nodes through the operating point, and the analysis."""
        included = [pathlib.Path(line.split(None, 1)[1]) for line in self.includes(folder, header, netlist, codes)[1:]]
        texts = [path.read_text() for path in included] + ["\n".join(lines)]
        # with every assembly behavioural there is nothing to hold
        held = hierarchy.holds(lines, texts, self.vdd, self.divider_state, states)
        held += [(node, share * self.vdd) for node, share in (outputs or {}).items()]
        lines += ["", *(hierarchy.ic_lines(held) if held or not self.standins else []), f"* transistors {hierarchy.transistors(lines, texts)}"]
        lines += ["", f".options klu method=trap reltol=1e-3 indverbosity=1{' gminsteps=0' if source_stepping else ''}",
                  f".tran 0.5p {stop * 1e12:.1f}p 0 {max_step * 1e12:.2f}p", ".control", "set wr_singlescale", "set wr_vecnames",
                  "run", "rusage all", f"wrdata {output} {' '.join(probes)}", "echo lane_run_done", ".endc", ".end"]
        return "\n".join(lines) + "\n"


# codes

def default_codes():
    return {"post1": 0, "post2": 0, "delay": 0, "ptrim": [16, 16, 16, 16],
            "threshold": [[0, 0, 0] for _ in range(4)], "trim": [[0, 0, 0] for _ in range(4)],
            "threshold_volts": [[-0.1, 0.0, 0.1] for _ in range(4)]}


def signed_code(value, bits):
    """Two's complement code of a signed integer, clipped to the DAC's range."""
    top = (1 << (bits - 1)) - 1
    value = max(-top - 1, min(top, value))
    return value & ((1 << bits) - 1)




DELAY_POINTS = [0, 21, 42, 64, 85, 106, 127]
DELAY_SETTLE = 0.6e-9
# each delay code is held for four slicer clock periods and read on the first sclk0 edge at least 480 ps after
# it changed; that edge entered the line after the code lines settled and leaves the switched loads before the
# next change, because the line's delay from the spine to sclk0 is 100 to 280 ps over the corners
DELAY_HOLD = 4 * SLOT
DELAY_READ = 480e-12
# phase 0's trim is stepped at delay code 64, right after that code's own step, which is the trim's
# mid-code point. The trim pair sits next to the line's end and its lines settle in about 50 ps, so two periods a code and a read 160 ps after the change suffice. Codes 15 and 16 both sit on
# the points, because the binary-weighted trim carries into its top bit there.
DELAY_TRIM_POINTS = [0, 8, 15, 16, 24, 31]
DELAY_TRIM_CODE = 64
DELAY_TRIM_HOLD = 2 * SLOT
DELAY_TRIM_READ = SLOT
DELAY_TRIM_PRESET = 16
# at 2 ps, and at 1.5 ps, the deck stopped at ff_cold with a time step too small at the clock pads
DELAY_MAX_STEP = MAX_STEP


def delay_steps():
    """(start, delay code, trim code, measurement names, read after) of each step of the delay deck, with the
    delay codes held DELAY_HOLD and the trim codes DELAY_TRIM_HOLD."""
    steps, at = [], PHASE_START + DELAY_SETTLE
    for code in DELAY_POINTS:
        names = [f"sample_{code}"] + ([f"trim_{DELAY_TRIM_PRESET}"] if code == DELAY_TRIM_CODE else [])
        steps.append((at, code, DELAY_TRIM_PRESET, names, DELAY_READ))
        at += DELAY_HOLD
        if code == DELAY_TRIM_CODE:
            for trim in DELAY_TRIM_POINTS:
                if trim != DELAY_TRIM_PRESET:
                    steps.append((at, code, trim, [f"trim_{trim}"], DELAY_TRIM_READ))
                    at += DELAY_TRIM_HOLD
    return steps, at + 20e-12


def slicer_load():
    """Three slicers a phase under the lane's instance names, each aux node on the threshold network's
    Thevenin equivalent (83.6 kohm to vdd against the legs, about 0.54 V) and its 100 fF filter, and one
    gate on each output."""
    return [".subckt slicer_load inp inn clk vdd vss",
            *(f"xslc{slicer} inp inn auxp{slicer} auxn{slicer} clk t{slicer} t{slicer}b vdd vss slicer" for slicer in range(3)),
            *(f"xload{slicer}{side} t{slicer}{side} l{slicer}{side} vdd vss inv" for slicer in range(3) for side in ("", "b")),
            *(f"R{side}{slicer} aux{side}{slicer} vaux {{60k*rfactor}}" for slicer in range(3) for side in ("p", "n")),
            *(f"C{side}{slicer} aux{side}{slicer} vss {{100f*cfactor}}" for slicer in range(3) for side in ("p", "n")),
            "Vaux vaux vss 0.54", ".ends"]


def slicer_clock_gates():
    """The clock pins of a phase's three slicers: their tails and their four precharge devices each."""
    return [".subckt slicer_clock_gates clk vdd vss",
            "Ntail vss clk vss vss nmos_lvt l=21n nfin=48",
            "Npre vdd clk vdd vdd pmos_lvt l=21n nfin=24",
            ".ends"]


def delay_deck(lane, header, netlist, found):
    """Delay of the lane's clock path in one run, with a clock source at the pads of the swing the lane
    delivers: the delay code stepped through DELAY_POINTS, with phase 0's trim stepped through
    DELAY_TRIM_POINTS at DELAY_TRIM_CODE.

    The path is loaded as in the lane: seven dummy lanes on the spine, the clock gates of three slicers on
    sclk0 and one gate on the ring clock. Only sclk0 is read, so the other phases' paths end after their last
    segment load.
    """
    vdd = lane.vdd
    swing, common = found["clock_swing"], found["clock_common"]
    low, high = 2 * common - vdd - swing / 2, 2 * common - vdd + swing / 2
    start = PHASE_START
    lines = [f"* clock delay per code at {lane.params['corner']}", f".include {header}", f".include {netlist}"]
    assemblies = sorted((ROOT / "circuits" / "assembly").glob("*.sp"))
    lines += [f".include {path}" for path in assemblies]
    lines += ["Vsupb vddb 0 {vdd}",
              f"Vclkp cps 0 pulse({low:.4f} {high:.4f} {start * 1e12:.0f}p 10p 10p 30p 80p)",
              f"Vclkn cns 0 pulse({high:.4f} {low:.4f} {start * 1e12:.0f}p 10p 10p 30p 80p)",
              "Rclkp cps clkp 50", "Rclkn cns clkn 50", "Ven ens 0 {vdd}", "Ren ens en 1k"]

    # the codes in force from each step on
    steps, stop = delay_steps()

    def stepped(name, codes):
        """A code bit through 1 kohm, changed with 20 ps edges at the steps."""
        points, level = [(0.0, 0.0)], 0.0
        for (at, *_), value in zip(steps, codes):
            value = vdd * value
            if value != level:
                points += [(at, level), (at + 20e-12, value)]
                level = value
        return [f"V{name} {name}s 0 pwl({pwl(points)})", f"R{name} {name}s {name} 1k"]

    for bit in range(7):
        lines += stepped(f"dly{bit}", [(code >> bit) & 1 for _, code, *_ in steps])
    for bit in range(5):
        lines += stepped(f"ptrim_0_{bit}", [(code >> bit) & 1 for _, _, code, *_ in steps])

    lines.append("xrxclock clkp clkn en rph0 rph1 rph2 rph3 wclk_rx vddb 0 rx_clock")
    lines.append(SPINE_LOAD)
    # phase 0's path whole; the other phases' chains stay up to their last segment load, because their edges
    # move sclk0's delay through the shared code lines
    try:
        lines += one_phase.cells().splitlines()
    except one_phase.CutError as error:
        raise BenchError(f"phase 0's cut of the lane clock: {error}") from None
    delays = " ".join(f"dly{bit}" for bit in range(7))
    trims = " ".join(f"ptrim_0_{bit}" for bit in range(5))
    lines.append(f"xrxlaneclock rph0 rph1 rph2 rph3 {delays} {trims} en sclk0 ring_clk vddb 0 lane_phase0")
    # sclk0 carries its slicers' clock gates alone, because the delays are read against code 0 and trim 0
    # and the load after the trim pair drops out of them
    lines += slicer_clock_gates()
    lines.append("xph0 sclk0 vddb 0 slicer_clock_gates")
    lines.append("xringload ring_clk ring_clkb vddb 0 inv nf=4")
    texts = [pathlib.Path(netlist).read_text()] + [path.read_text() for path in assemblies] + ["\n".join(lines)]
    lines += hierarchy.ic_lines(hierarchy.holds(lines, texts, vdd)) + [f"* transistors {hierarchy.transistors(lines, texts)}"]
    lines += [".options klu method=trap reltol=1e-3", f".tran 0.5p {stop * 1e12:.0f}p 0 {DELAY_MAX_STEP * 1e12:.1f}p", ".control", "run"]
    for at, _, _, names, read in steps:
        for name in names:
            lines += [f"meas tran {name} when v(sclk0)={vdd / 2:.4f} rise=1 td={(at + read) * 1e12:.0f}p", f"print {name}"]
    lines += ["rusage all", "echo lane_run_done", ".endc", ".end"]
    return "\n".join(lines) + "\n"
