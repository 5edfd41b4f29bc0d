#!/usr/bin/env python3
"""Write channel/channel.sp, the coupled RLGC ladder of the package channel.

The per-millimetre values below are fixed choices except two, which are solved
here on the ladder's own cascade: the skin-effect coefficient sets the victim's
differential loss at 12.5 GHz and the inductive coupling between neighbouring
pairs sets the far-end crosstalk.
"""
import argparse
import pathlib

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "channel" / "channel.sp"

CONDUCTORS = ["a1p", "a1n", "vp", "vn", "a2p", "a2n"]
PAIRS = [(0, 1), (2, 3), (4, 5)]
NEIGHBOURS = [(1, 2), (3, 4)]

SECTIONS = 32
LENGTH_MM = 8.0
Z_ODD = 50.0
DELAY_ODD_PS_PER_MM = 6.0

K_PAIR = 0.20
C_PAIR_F_PER_MM = 15e-15
# capacitive coupling to the neighbouring pair as a share of its inductive coupling
C_TO_L_COUPLING = 0.5

R_DC_PER_MM = 1.0
SKIN_POLES_HZ = [0.3e9, 3e9, 30e9, 300e9]
SKIN_FIT_HZ = (0.3e9, 300e9)

TAN_DELTA = 0.02
DIELECTRIC_POLES_HZ = [2e9, 20e9, 200e9]
DIELECTRIC_REFERENCE_HZ = 12.5e9

LOSS_TARGET_DB = 6.15
FEXT_TARGET_DB = -34.0
TARGET_HZ = 12.5e9
R_REFERENCE = 50.0


def skin_cells(coefficient):
    """Foster R||L cells, in ohm per mm, approximating (1+j)*coefficient*sqrt(f/1 GHz)."""
    freqs = np.logspace(np.log10(SKIN_FIT_HZ[0]), np.log10(SKIN_FIT_HZ[1]), 200)
    poles = np.array(SKIN_POLES_HZ)
    target = (1 + 1j) * coefficient * np.sqrt(freqs / 1e9)
    basis = (1j * freqs[:, None] / poles) / (1 + 1j * freqs[:, None] / poles)
    weight = 1 / np.abs(target + R_DC_PER_MM)
    matrix = np.vstack([(basis * weight[:, None]).real, (basis * weight[:, None]).imag])
    rhs = np.concatenate([(target * weight).real, (target * weight).imag])
    resistance, *_ = np.linalg.lstsq(matrix, rhs, rcond=None)
    if np.any(resistance <= 0):
        raise SystemExit(f"gen_channel: skin fit gave a non-positive cell {resistance}")
    return [(r, r / (2 * np.pi * pole)) for r, pole in zip(resistance, poles)]


def dielectric_branches(capacitance):
    """C_inf and R-C branches whose loss tangent is TAN_DELTA at the reference frequency."""
    poles = np.array(DIELECTRIC_POLES_HZ)
    x = DIELECTRIC_REFERENCE_HZ / poles
    real_share = np.sum(1 / (1 + x**2))
    loss_share = np.sum(x / (1 + x**2))
    branch = TAN_DELTA * capacitance / loss_share
    c_inf = capacitance - branch * real_share
    return c_inf, [(1 / (2 * np.pi * pole * branch), branch) for pole in poles]


def internal_impedance(r_dc, skin, omega):
    return r_dc + sum(r * 1j * omega * l / (r + 1j * omega * l) for r, l in skin)


def dielectric_admittance(c_inf, branches, omega):
    return 1j * omega * c_inf + sum(1j * omega * c / (1 + 1j * omega * r * c) for r, c in branches)


def external_inductance(skin, c_inf, branches, c_other):
    """Self inductance that gives the odd mode Z_ODD at the target frequency, skin included."""
    omega = 2 * np.pi * TARGET_HZ
    internal = internal_impedance(R_DC_PER_MM, skin, omega)
    shunt = dielectric_admittance(c_inf + c_other, branches, omega)
    reactance = np.sqrt((Z_ODD**2 * abs(shunt)) ** 2 - internal.real**2) - internal.imag
    return reactance / omega / (1 - K_PAIR)


def per_mm(skin_coefficient, k_neighbour):
    c_odd = DELAY_ODD_PS_PER_MM * 1e-12 / Z_ODD
    c_neighbour = C_TO_L_COUPLING * k_neighbour * c_odd
    c_ground = c_odd - 2 * C_PAIR_F_PER_MM - c_neighbour
    c_inf, branches = dielectric_branches(c_ground)
    skin = skin_cells(skin_coefficient)
    l_self = external_inductance(skin, c_inf, branches, 2 * C_PAIR_F_PER_MM + c_neighbour)
    return {
        "l": l_self,
        "k_pair": K_PAIR,
        "k_neighbour": k_neighbour,
        "c_pair": C_PAIR_F_PER_MM,
        "c_neighbour": c_neighbour,
        "c_inf": c_inf,
        "dielectric": branches,
        "r_dc": R_DC_PER_MM,
        "skin": skin,
    }


def section_values(values):
    """Element values of one section (series arm) and of one full shunt node."""
    dz = LENGTH_MM / SECTIONS
    return {
        "l": values["l"] * dz,
        "r_dc": values["r_dc"] * dz,
        "skin": [(r * dz, l * dz) for r, l in values["skin"]],
        "c_inf": values["c_inf"] * dz,
        "dielectric": [(r / dz, c * dz) for r, c in values["dielectric"]],
        "c_pair": values["c_pair"] * dz,
        "c_neighbour": values["c_neighbour"] * dz,
        "k_pair": values["k_pair"],
        "k_neighbour": values["k_neighbour"],
    }


def topology(lane):
    """Conductor count, coupled pairs with their kind, and each conductor's capacitors to ref."""
    if lane:
        count = 6
        couplings = [(a, b, "pair") for a, b in PAIRS] + [(a, b, "neighbour") for a, b in NEIGHBOURS]
    else:
        count = 2
        couplings = [(0, 1, "pair")]
    linked = {(a, b) for a, b, kind in couplings if kind == "neighbour"}
    to_ref = []
    for index in range(count):
        # a conductor without a neighbouring pair on its outer side keeps that capacitance to ref
        has = sum(1 for a, b in linked if index in (a, b))
        to_ref.append(1 - has)
    return count, couplings, to_ref


def series_impedance(section, freq, count, couplings):
    omega = 2 * np.pi * freq
    internal = internal_impedance(section["r_dc"], section["skin"], omega)
    matrix = np.eye(count) * (internal + 1j * omega * section["l"])
    for a, b, kind in couplings:
        mutual = 1j * omega * section[f"k_{kind}"] * section["l"]
        matrix[a, b] = matrix[b, a] = mutual
    return matrix


def shunt_admittance(section, freq, count, couplings, to_ref):
    omega = 2 * np.pi * freq
    ground = dielectric_admittance(section["c_inf"], section["dielectric"], omega)
    matrix = np.eye(count, dtype=complex) * ground
    for index, extra in enumerate(to_ref):
        matrix[index, index] += extra * 1j * omega * section["c_neighbour"]
    for a, b, kind in couplings:
        y = 1j * omega * section[f"c_{kind}"]
        matrix[a, a] += y
        matrix[b, b] += y
        matrix[a, b] -= y
        matrix[b, a] -= y
    return matrix


def far_end_voltages(values, freq, drive, lane=True):
    """Far-end voltages for near-end sources `drive` behind R_REFERENCE, all ends terminated."""
    section = section_values(values)
    count, couplings, to_ref = topology(lane)
    z = series_impedance(section, freq, count, couplings)
    y = shunt_admittance(section, freq, count, couplings, to_ref)
    unit = np.eye(count)
    zero = np.zeros((count, count))
    half_shunt = np.block([[unit, zero], [y / 2, unit]])
    series = np.block([[unit, z], [zero, unit]])
    one = half_shunt @ series @ half_shunt
    chain = np.linalg.matrix_power(one, SECTIONS)
    a, b = chain[:count, :count], chain[:count, count:]
    c, d = chain[count:, :count], chain[count:, count:]
    source = R_REFERENCE * a + b + R_REFERENCE**2 * c + R_REFERENCE * d
    current = np.linalg.solve(source, np.asarray(drive, dtype=complex))
    return R_REFERENCE * current


def differential_db(values, driven_pair, freq=TARGET_HZ):
    drive = np.zeros(6)
    drive[PAIRS[driven_pair][0]] = 0.5
    drive[PAIRS[driven_pair][1]] = -0.5
    far = far_end_voltages(values, freq, drive)
    return 20 * np.log10(abs(2 * (far[2] - far[3])))


def solve():
    skin, k_neighbour = 0.8, 0.08
    for _ in range(30):
        loss = -differential_db(per_mm(skin, k_neighbour), 1)
        skin_step = skin * 1.001
        slope = (-differential_db(per_mm(skin_step, k_neighbour), 1) - loss) / (skin_step - skin)
        skin += (LOSS_TARGET_DB - loss) / slope

        fext = differential_db(per_mm(skin, k_neighbour), 0)
        k_neighbour *= 10 ** ((FEXT_TARGET_DB - fext) / 20)
        if abs(loss - LOSS_TARGET_DB) < 1e-4 and abs(fext - FEXT_TARGET_DB) < 1e-4:
            break
    else:
        raise SystemExit("gen_channel: loss and crosstalk did not converge")
    return skin, k_neighbour


def number(value):
    return f"{value:.6g}"


def subckt(name, ports, section, lane):
    count, couplings, to_ref = topology(lane)
    names = CONDUCTORS if lane else ["p", "n"]
    near = ports[:count]
    far = ports[count:2 * count]

    def node(index, position):
        if position == 0:
            return near[index]
        if position == SECTIONS:
            return far[index]
        return f"{names[index]}_{position}"

    lines = [f".subckt {name} {' '.join(ports)} ref"]
    for position in range(SECTIONS):
        lines.append(f"* section {position + 1}")
        for index, conductor in enumerate(names):
            tag = f"{conductor}_{position + 1}"
            start = node(index, position)
            taps = [f"{tag}s{cell}" for cell in range(len(section['skin']) + 1)]
            lines.append(f"R{tag} {start} {taps[0]} {number(section['r_dc'])}")
            for cell, (r, l) in enumerate(section["skin"]):
                lines.append(f"R{tag}s{cell + 1} {taps[cell]} {taps[cell + 1]} {number(r)}")
                lines.append(f"L{tag}s{cell + 1} {taps[cell]} {taps[cell + 1]} {number(l)}")
            lines.append(f"L{tag} {taps[-1]} {node(index, position + 1)} {number(section['l'])}")
        for a, b, kind in couplings:
            tag = f"{names[a]}_{names[b]}_{position + 1}"
            lines.append(f"K{tag} L{names[a]}_{position + 1} L{names[b]}_{position + 1} "
                         f"{number(section[f'k_{kind}'])}")

    for position in range(SECTIONS + 1):
        # the two end nodes carry half a shunt arm, so every section is a symmetric pi
        share = 0.5 if position in (0, SECTIONS) else 1.0
        lines.append(f"* shunt {position}")
        for index, conductor in enumerate(names):
            here = node(index, position)
            tag = f"{conductor}_{position}"
            lines.append(f"C{tag} {here} ref {number(share * section['c_inf'])}")
            for branch, (r, c) in enumerate(section["dielectric"]):
                mid = f"{tag}d{branch + 1}"
                lines.append(f"R{tag}d{branch + 1} {here} {mid} {number(r / share)}")
                lines.append(f"C{tag}d{branch + 1} {mid} ref {number(share * c)}")
            if to_ref[index]:
                lines.append(f"C{tag}x {here} ref {number(share * section['c_neighbour'])}")
        for a, b, kind in couplings:
            lines.append(f"C{names[a]}_{names[b]}_{position} {node(a, position)} {node(b, position)} "
                         f"{number(share * section[f'c_{kind}'])}")
    lines.append(".ends")
    return lines


def check(values):
    """Every element positive and the inductance and capacitance matrices positive definite."""
    section = section_values(values)
    count, couplings, to_ref = topology(True)
    flat = [section["l"], section["r_dc"], section["c_inf"], section["c_pair"], section["c_neighbour"]]
    flat += [v for cell in section["skin"] + section["dielectric"] for v in cell]
    if min(flat) <= 0:
        raise SystemExit("gen_channel: an element is not positive")
    # at a high enough frequency the series and shunt arms are the L and C matrices
    omega = 2 * np.pi * 1e15
    inductance = series_impedance(section, 1e15, count, couplings).imag / omega
    capacitance = shunt_admittance(section, 1e15, count, couplings, to_ref).imag / omega
    for name, matrix in (("inductance", inductance), ("capacitance", capacitance)):
        if np.linalg.eigvalsh(matrix).min() <= 0:
            raise SystemExit(f"gen_channel: the {name} matrix is not positive definite")


def write(path):
    skin, k_neighbour = solve()
    values = per_mm(skin, k_neighbour)
    check(values)
    section = section_values(values)
    lane_ports = CONDUCTORS + [f"{c}_far" for c in CONDUCTORS]
    body = [f"* generated by python3 channel/gen_channel.py; edit the generator, not this file",
            f"* {SECTIONS} sections over {LENGTH_MM:g} mm, skin coefficient {skin:.6g} ohm/mm at 1 GHz, "
            f"neighbour coupling k {k_neighbour:.6g}",
            ""]
    body += subckt("chan_lane", lane_ports, section, lane=True)
    body.append("")
    body += subckt("chan_pair", ["p", "n", "p_far", "n_far"], section, lane=False)
    path.write_text("\n".join(body) + "\n")
    loss = -differential_db(values, 1)
    fext = max(differential_db(values, 0), differential_db(values, 2))
    print(f"loss {loss:.3f} dB, fext {fext:.3f} dB at {TARGET_HZ / 1e9:g} GHz; "
          f"skin {skin:.5g} ohm/mm, k_neighbour {k_neighbour:.5g}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--output", type=pathlib.Path, default=OUTPUT)
    args = parser.parse_args()
    write(args.output)


if __name__ == "__main__":
    main()
