"""Start state of the RX clock divider: the nodes that hold it through the operating point, and the state a run shows.

The divider toggles i on every rising edge of its clock ck, so i, and the spine phase ph0 that follows it, rise on
every other rising edge of the forwarded clock. The forwarded clock's rising edges come alternately from TX window 0
(the positive half that ph0 opens) and TX window 2, and mismatch makes the two kinds of edge and of half period
differ. In state 0 ph0 rises on window 0's edges and ph2 on window 2's; in state 1 the pairs are swapped.

The rising edges at the RX pads are numbered from 0, the first one after the clock's first negative half. With the
TX phases starting from low as the lane's decks start them, window 1 opens first with a negative half, so edge 0 is
window 2's and the odd edges are window 0's. A deck with a clock source at the pads numbers its source's first
rising edge 0 alike. State 0 is therefore ph0 rising on the odd edges, state 1 on the even ones.
"""
import numpy

STATES = (0, 1)


class DividerStateError(Exception):
    pass


def storage(state):
    """clk_div's held nodes and their levels as shares of vdd, one node in each of its three loops.

    ck low leaves the slave open: ma low puts i high and sa low puts q high, so the first rising edge of ck (edge 0)
    takes i low and the odd edges take it high, which is state 0. State 1 starts with i and q low. Once released,
    ck settles below 0.11 V against its keeper until the clock arrives, at every corner and with 75 mV of threshold
    offset against it on its driver, its keeper and the input inverter."""
    if state not in STATES:
        raise DividerStateError(f"no divider state {state!r}; the states are 0 and 1")
    return {"ck": 0.0, "ma": float(state), "sa": float(state)}


def probes(pads=("clkp_far", "clkn_far"), clock="xrxclock", spine="rph0"):
    """Vectors that the check reads: the pads, clk_buf's output, the divider's clock and output i, and the spine phase."""
    return [f"v({pads[0]})", f"v({pads[1]})", f"v({clock}.cp)", f"v({clock}.cn)", f"v({clock}.xdiv.ck)",
            f"v({clock}.i)", f"v({spine})"]


# edges

def crossings(time, wave, level, hysteresis):
    """Rising crossings of level, each counted only after the wave was below level - hysteresis."""
    time, wave = numpy.asarray(time, dtype=float), numpy.asarray(wave, dtype=float)
    found, armed = [], False
    for index in range(1, len(wave)):
        if wave[index - 1] < level - hysteresis:
            armed = True
        if armed and wave[index - 1] < level <= wave[index]:
            share = (level - wave[index - 1]) / (wave[index] - wave[index - 1])
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
            armed = False
    return numpy.asarray(found)


def differential_edges(time, plus, minus):
    """Rising zero crossings of a differential clock after each of its negative halves, the first one numbered 0."""
    wave = numpy.asarray(plus, dtype=float) - numpy.asarray(minus, dtype=float)
    peak = float(numpy.max(numpy.abs(wave))) if len(wave) else 0.0
    if not peak > 1e-3:
        raise DividerStateError(f"the clock at the pads never moves (peak {peak * 1e3:.3f} mV)")
    return crossings(time, wave, 0.0, 0.25 * peak)


def causes(effects, before, longest, what):
    """Index of the latest edge in before ahead of each edge in effects, which must be at most longest ahead."""
    places = numpy.searchsorted(before, effects, side="right") - 1
    if numpy.any(places < 0):
        raise DividerStateError(f"{what}: an edge at {effects[places < 0][0] * 1e9:.3f} ns has no edge ahead of it")
    delays = effects - before[places]
    if numpy.any(delays > longest):
        worst = int(numpy.argmax(delays))
        raise DividerStateError(f"{what}: the edge at {effects[worst] * 1e9:.3f} ns follows its cause by "
                                f"{delays[worst] * 1e12:.1f} ps, more than {longest * 1e12:.0f} ps, so it cannot be paired")
    return places


def seen_state(table, vdd, settled, pads=("clkp_far", "clkn_far"), clock="xrxclock", spine="rph0", period=160e-12):
    """The divider's state from a run's table (ngspice_table columns), read on the spine phase's rising edges after settled.

    Each spine edge is traced back to the pad edge that caused it, through clk_buf's output, the divider's clock and i;
    every link is taken to the latest edge ahead, so a link may take at most 0.8 of its cause's spacing."""
    names = [pads[0], pads[1], f"{clock}.cp", f"{clock}.cn", f"{clock}.xdiv.ck", f"{clock}.i", spine]
    missing = [name for name in ["time", *names] if name not in table]
    if missing:
        raise DividerStateError(f"the table has no column {missing[0]}")
    time = numpy.asarray(table["time"], dtype=float)
    pad_edges = differential_edges(time, table[pads[0]], table[pads[1]])
    buffered = differential_edges(time, table[f"{clock}.cp"], table[f"{clock}.cn"])
    middle = vdd / 2
    ck = crossings(time, table[f"{clock}.xdiv.ck"], middle, 0.1 * vdd)
    divided = crossings(time, table[f"{clock}.i"], middle, 0.1 * vdd)
    phase = crossings(time, table[spine], middle, 0.1 * vdd)
    phase = phase[phase > settled]
    if len(phase) < 2:
        raise DividerStateError(f"{spine} rose {len(phase)} times after {settled * 1e9:.3f} ns, too few to read the state")

    half = period / 2
    to_divided = causes(phase, divided, 0.8 * period, f"{spine} from i")
    to_ck = causes(divided[to_divided], ck, 0.8 * half, "i from ck")
    to_buffered = causes(ck[to_ck], buffered, 0.8 * half, "ck from clk_buf")
    to_pads = causes(buffered[to_buffered], pad_edges, 0.8 * half, "clk_buf from the pads")
    states = {1 - int(number) % 2 for number in to_pads}
    if len(states) != 1:
        raise DividerStateError(f"{spine} rose on both odd and even pad edges after {settled * 1e9:.3f} ns, so the divider slipped")
    return states.pop()


def check(table, state, vdd, settled, **names):
    """Raises unless the run shows the stated state; returns it."""
    if state not in STATES:
        raise DividerStateError(f"no divider state {state!r}; the states are 0 and 1")
    seen = seen_state(table, vdd, settled, **names)
    if seen != state:
        raise DividerStateError(f"the divider ran in state {seen}, not in the stated state {state}")
    return seen
