"""Behavioural stand-ins for the lane's assemblies, used only to bring the lane bench up.

Each stand-in has the ports of the transistor assembly of the same name, so the
lane bench can swap one block at a time. They hold B sources and XSPICE
elements, so they never belong in circuits/ and signoff never runs them.
"""

DIGITAL_MODELS = """
.model sb_adc adc_bridge(in_low={half} in_high={half} rise_delay=1e-13 fall_delay=1e-13)
.model sb_dac dac_bridge(out_low=0 out_high={vdd} t_rise=8p t_fall=8p)
.model sb_dff d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12 ic=0)
.model sb_latch d_dlatch(data_delay=1e-12 enable_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12 ic=0)
.model sb_xor d_xor(rise_delay=1e-12 fall_delay=1e-12)
.model sb_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model sb_nor d_nor(rise_delay=1e-12 fall_delay=1e-12)
"""


def _ports(*groups):
    return " ".join(" ".join(group) if isinstance(group, (list, tuple)) else group for group in groups)


def _bus(name, count):
    return [f"{name}{index}" for index in range(count)]


def copy_names():
    return [f"{kind}_b{bit}_{driver}" for driver in range(4) for kind in ("main", "post1", "post2") for bit in (1, 0)]


def tx_core(vdd, symbol_time, symbols):
    """Phases buffered by B sources; the copies are PWL waveforms made from the symbols.

    symbol_time(n) is when symbol n's main window opens. The copies are stable from
    80 ps before their window to 80 ps after it, as the transistor retime stage holds them.
    """
    lines = [f".subckt tx_core {_ports('ph_in0 ph_in1 ph_in2 ph_in3 rst', _bus('w', 64), _bus('ph', 4), _bus('phb', 4), 'wclk_tx', copy_names(), 'vdd vss')}"]
    for index in range(4):
        lines.append(f"Bph{index} ph{index} vss V = {vdd}/(1+exp(-(v(ph_in{index},vss)-{vdd / 2})/0.01))")
        lines.append(f"Bphb{index} phb{index} vss V = {vdd}-{vdd}/(1+exp(-(v(ph_in{index},vss)-{vdd / 2})/0.01))")
    lines.append(f"Vwclk wclk_tx vss 0")
    for driver in range(4):
        for offset, kind in enumerate(("main", "post1", "post2")):
            for bit in (1, 0):
                points = [(0.0, 0.0)]
                for number in range(driver, len(symbols), 4):
                    level_bit = (symbols[number] >> bit) & 1
                    start = symbol_time(number) + offset * 40e-12 - 80e-12
                    points.append((start, points[-1][1]))
                    points.append((start + 10e-12, level_bit * vdd))
                text = " ".join(f"{time:.4e} {value:.4g}" for time, value in points)
                lines.append(f"V{kind}{bit}{driver} {kind}_b{bit}_{driver} vss pwl({text})")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def _window(vdd, on, off):
    return f"(1/(1+exp(-(v({on},vss)-{vdd / 2})/0.01)))*(1/(1+exp(-(v({off},vss)-{vdd / 2})/0.01)))"


def _bit(vdd, node):
    return f"(1/(1+exp(-(v({node},vss)-{vdd / 2})/0.01)))"


def tx_line(vdd):
    """Ideal current steering: 10 mA full scale main, taps at 0.3125 mA a code, cross-connected."""
    unit_main = 10e-3 / 3
    lsb = 10e-3 / 32
    terms_p, terms_n = [], []
    for driver in range(4):
        for module, kind in enumerate(("main", "post1", "post2")):
            window = _window(vdd, f"ph{(driver + module) % 4}", f"phb{(driver + module + 1) % 4}")
            b1, b0 = _bit(vdd, f"{kind}_b1_{driver}"), _bit(vdd, f"{kind}_b0_{driver}")
            high = f"(2*{b1}+{b0})"
            low = f"(2*(1-{b1})+(1-{b0}))"
            if kind == "main":
                unit = f"{unit_main}"
                terms_n.append(f"{window}*{unit}*{high}")
                terms_p.append(f"{window}*{unit}*{low}")
            else:
                bits = 4 if kind == "post1" else 3
                code = "+".join(f"{1 << index}*{_bit(vdd, f'tap{module}_{index}')}" for index in range(bits))
                unit = f"({lsb}/3*({code}))"
                terms_p.append(f"{window}*{unit}*{high}")
                terms_n.append(f"{window}*{unit}*{low}")
    lines = [f".subckt tx_line {_ports(_bus('ph', 4), _bus('phb', 4), copy_names(), 'zero tx_en vref', _bus('tap1_', 4), _bus('tap2_', 3), 'outp outn vdd vss')}"]
    lines.append(f"Bip outp vss I = {' + '.join(terms_p)}")
    lines.append(f"Bin outn vss I = {' + '.join(terms_n)}")
    lines.append("xterm outp outn vdd vss tx_term")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def tx_clock(vdd):
    """5 mA alternation, one UI per half period, windows from the phases as they are."""
    high = f"({_window(vdd, 'ph0', 'phb1')}+{_window(vdd, 'ph2', 'phb3')})"
    low = f"({_window(vdd, 'ph1', 'phb2')}+{_window(vdd, 'ph3', 'phb0')})"
    lines = [f".subckt tx_clock {_ports(_bus('ph', 4), _bus('phb', 4), 'clk_en vref clkp clkn vdd vss')}",
             f"Bip clkp vss I = 5e-3*{low}",
             f"Bin clkn vss I = 5e-3*{high}",
             "xterm clkp clkn vdd vss tx_term",
             ".ends"]
    return "\n".join(lines) + "\n"


def rx_clock(vdd):
    """Pads, a comparator, a toggle pair for quadrature and a divide-by-8 word clock."""
    lines = [f".subckt rx_clock clkp clkn rx_clk_en ph0 ph1 ph2 ph3 wclk_rx vdd vss",
             "xterm clkp clkn vdd vss rx_term",
             f"Bdiff cd vss V = {vdd / 2}+10*(v(clkp,vss)-v(clkn,vss))",
             "acd [cd] [c] sb_adc",
             "ainv c cb sb_inv",
             "ai ib c nul nul i ib sb_dff",
             "aq i cb nul nul q qb sb_dff",
             "aw0 w0b i nul nul w0 w0b sb_dff",
             "aw1 w1b w0b nul nul w1 w1b sb_dff",
             "aw2 w2b w1b nul nul w2 w2b sb_dff",
             "adac [i q ib qb w2] [ph0 ph1 ph2 ph3 wclk_rx] sb_dac",
             DIGITAL_MODELS.format(half=vdd / 2, vdd=vdd),
             ".ends"]
    return "\n".join(lines) + "\n"


def rx_lane_clock(vdd, delay):
    """A pure delay set by the bench from the code, with no enable."""
    lines = [f".subckt rx_lane_clock {_ports(_bus('ph', 4), _bus('dly', 7), [f'pt{phase}_{bit}' for phase in range(4) for bit in range(5)], 'rx_en', _bus('sclk', 4), 'ring_clk vdd vss')}",
             "aph [ph0 ph1 ph2 ph3] [p0 p1 p2 p3] sb_adc",
             f".model sb_delay d_buffer(rise_delay={delay:.4e} fall_delay={delay:.4e})",
             "ad0 p0 d0 sb_delay", "ad1 p1 d1 sb_delay", "ad2 p2 d2 sb_delay", "ad3 p3 d3 sb_delay",
             "adac [d0 d1 d2 d3 d0] [sclk0 sclk1 sclk2 sclk3 ring_clk] sb_dac",
             DIGITAL_MODELS.format(half=vdd / 2, vdd=vdd),
             ".ends"]
    return "\n".join(lines) + "\n"


def rx_lane_load():
    return ".subckt rx_lane_load ph0 ph1 ph2 ph3 vdd vss\nC0 ph0 vss 2f\nC1 ph1 vss 2f\nC2 ph2 vss 2f\nC3 ph3 vss 2f\n.ends\n"


def rx_data_ports():
    thresholds = [f"thr_{phase}_{slicer}_{bit}" for phase in range(4) for slicer in range(3) for bit in range(7)]
    trims = [f"trim_{phase}_{slicer}_{bit}" for phase in range(4) for slicer in range(3) for bit in range(6)]
    return _ports("inp inn sclk0 sclk1 sclk2 sclk3 ring_clk rst vref_rx", thresholds, trims, _bus("w", 64), _bus("slot", 8), "vdd vss")


def rx_data(vdd, thresholds):
    """Ideal comparators at the bench's thresholds (volts), flops on each phase, retime to one phase, ring and latches.

    Phase j is retimed on the phase two ahead, then every stream on phase 2, so the
    slot latches close half a slot away from any change.
    """
    lines = [f".subckt rx_data {rx_data_ports()}"]
    lines.append("aclk [sclk0 sclk1 sclk2 sclk3 ring_clk rst] [k0 k1 k2 k3 kr reset] sb_adc")
    for phase in range(4):
        for slicer in range(3):
            lines.append(f"Bs{phase}{slicer} s{phase}{slicer} vss V = {vdd / 2}+10*(v(inp,vss)-v(inn,vss)-({thresholds[phase][slicer]:.5f}))")
        lines.append(f"as{phase} [s{phase}0 s{phase}1 s{phase}2] [a{phase}0 a{phase}1 a{phase}2] sb_adc")
        for slicer in range(3):
            lines.append(f"ad{phase}{slicer} a{phase}{slicer} k{phase} nul nul t{phase}{slicer} nt{phase}{slicer} sb_dff")
        lines.append(f"ax{phase} [t{phase}0 t{phase}2] l{phase} sb_xor")
        # first retime two phases later, then all on phase 2, half a slot from the ring's edges
        lines.append(f"arm{phase} t{phase}1 k{(phase + 2) % 4} nul nul rm{phase} nrm{phase} sb_dff")
        lines.append(f"arl{phase} l{phase} k{(phase + 2) % 4} nul nul rl{phase} nrl{phase} sb_dff")
        lines.append(f"acm{phase} rm{phase} k2 nul nul cm{phase} ncm{phase} sb_dff")
        lines.append(f"acl{phase} rl{phase} k2 nul nul cl{phase} ncl{phase} sb_dff")
    # slot ring
    lines.append("anor [r0 r1 r2 r3 r4 r5 r6] first sb_nor")
    lines.append("ar0 first kr nul reset r0 nr0 sb_dff")
    for slot in range(1, 8):
        lines.append(f"ar{slot} r{slot - 1} kr nul reset r{slot} nr{slot} sb_dff")
    outputs = []
    for slot in range(8):
        for phase in range(4):
            symbol = 4 * slot + phase
            lines.append(f"alm{symbol} cm{phase} r{slot} nul nul q{2 * symbol} nq{2 * symbol} sb_latch")
            lines.append(f"all{symbol} cl{phase} r{slot} nul nul q{2 * symbol + 1} nq{2 * symbol + 1} sb_latch")
    outputs = [f"q{bit}" for bit in range(64)] + [f"r{slot}" for slot in range(8)]
    lines.append(f"adac [{' '.join(outputs)}] [{' '.join(_bus('w', 64) + _bus('slot', 8))}] sb_dac")
    lines.append(DIGITAL_MODELS.format(half=vdd / 2, vdd=vdd))
    lines.append(".ends")
    return "\n".join(lines) + "\n"
