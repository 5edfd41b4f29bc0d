"""Phase 0 of the lane's clock path, cut from the circuit files for the decks that read sclk0 alone.

The delay testbench's sweep deck and the lane bench's delay deck read only sclk0's edge, so they hold phase
0's path whole. The code
lines are shared by the four phases, and the other phases' edges through their segment loads move sclk0's
delay by about 1.5 ps at ss_hot, so their chains stay up to the stage past the last segment load. Their
phase trims, last stages and clk_phbuf gates load nothing that phase 0 sees and are left out.
"""
import pathlib
import re

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
PHASES = 4


class CutError(Exception):
    pass


def body(text, name):
    """Header words and element lines of one subcircuit, continuation lines joined."""
    lines, inside, header = [], False, None
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise CutError(f"continuation without a line in {name}")
            lines[-1] += " " + line[1:].strip()
            continue
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            inside, header = True, words
        elif inside and words[0].lower() == ".ends":
            return header, lines
        elif inside:
            lines.append(line.split("$")[0].strip())
    raise CutError(f"no subcircuit {name}")


# the other phases keep their chain up to this stage, whose input is the last loaded node
LAST_STAGE = 11


def dly_kept(name):
    """Lines of dly_line that the cut keeps: all of phase 0 and of no phase, and the other phases' chains
    up to LAST_STAGE with their segment loads."""
    phase = re.match(r"^(?:Xi|Xs|Xo|Xt|Nl|Cw_a|Cw_n\d+_)(\d)", name)
    if not phase or phase[1] == "0":
        return True
    stage = re.match(r"^(?:Xs\d_|Cw_n)(\d+)", name)
    return bool(re.match(r"^(Xi|Nl|Cw_a)\d", name) or (stage and int(stage[1]) <= LAST_STAGE))


def phbuf_kept(name):
    phase = re.match(r"^(?:X[gdr]|Cw_[gr])(\d)$", name)
    return not phase or phase[1] == "0"


def nets_of(line):
    return [word for word in line.split()[1:] if "=" not in word]


def cut(text, name, new_name, ports, kept, cut_nets):
    """Subcircuit new_name with the lines of name that kept() accepts; a kept line on a net of cut_nets,
    which the cut leaves without its driver or its loads, is an error."""
    header, lines = body(text, name)
    parameters = [word for word in header[2:] if "=" in word]
    missing = [port for port in ports if port not in header[2:]]
    if missing:
        raise CutError(f"{name} has no port {', '.join(missing)}")
    out = [line for line in lines if kept(line.split()[0])]
    for line in out:
        stray = [net for net in nets_of(line) if cut_nets.match(net)]
        if stray:
            raise CutError(f"{name}: {line.split()[0]} is on {', '.join(stray)}, which the cut leaves open")
    return "\n".join([f".subckt {new_name} {' '.join(ports)} {' '.join(parameters)}".rstrip(), *out, ".ends"]) + "\n"


# rx_lane_clock with phase 0's part of dly_line and clk_phbuf, under the assembly's instance names so that
# every kept device draws the lane's mismatch
LANE_PHASE0 = """.subckt lane_phase0 ph0 ph1 ph2 ph3 dly0 dly1 dly2 dly3 dly4 dly5 dly6 pt0_0 pt0_1 pt0_2 pt0_3 pt0_4 rx_en sclk0 ring_clk vdd vss
Xdly ph0 ph1 ph2 ph3 dly0 dly1 dly2 dly3 dly4 dly5 dly6 pt0_0 pt0_1 pt0_2 pt0_3 pt0_4 phd0 vdd vss dly_line_phase0
Xbuf phd0 rx_en sclk0 ring_clk vdd vss clk_phbuf_phase0
Cw_phd0 phd0 vss {cwire}
.ends
"""


def cells(root=ROOT):
    """Subcircuits dly_line_phase0, clk_phbuf_phase0 and lane_phase0."""
    circuits = pathlib.Path(root) / "circuits"
    others = "".join(str(phase) for phase in range(1, PHASES))
    dly_ports = [*(f"ph{phase}" for phase in range(PHASES)), *(f"dly{bit}" for bit in range(7)),
                 *(f"pt0_{bit}" for bit in range(5)), "phd0", "vdd", "vss"]
    dly_cut = re.compile(rf"^(pt[{others}]_\d|phd[{others}]|n(1[2-9]|[2-9]\d)_[{others}])$")
    phbuf_cut = re.compile(rf"^(phd|g|r|sclk)[{others}]$")
    return (cut((circuits / "dly_line.sp").read_text(), "dly_line", "dly_line_phase0", dly_ports, dly_kept, dly_cut)
            + cut((circuits / "clk_phbuf.sp").read_text(), "clk_phbuf", "clk_phbuf_phase0",
                  ["phd0", "rx_en", "sclk0", "ring_clk", "vdd", "vss"], phbuf_kept, phbuf_cut)
            + LANE_PHASE0)


if __name__ == "__main__":
    print(cells(), end="")
