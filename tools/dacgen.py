#!/usr/bin/env python3
"""Types out cells/dac.spice: two mirrored rppd strings and their 5-bit switch trees.

Tap k of the upper string (vlp at tap 0, vhp at tap 31) sets the overdrive
Vov(k) = VOV_LO + (VOV_HI - VOV_LO) * t(k). The steps are fine (equal ratios)
across the codes where trims land and coarser towards both ends; the lower
string between vln and vhn is the same string mirrored about agnd.
"""
import math
import sys

VOV_LO, VOV_HI = 0.23, 0.60  # span levels of the bias cell at typical (V)
FINE_LO, FINE_HI = 0.285, 0.52  # where trims land at the three corners, with two to five codes to spare for mismatch
LOW_STEPS, FINE_STEPS, HIGH_STEPS = 2, 28, 1
STRING_OHM = 128e3
SHEET, HEAD, WIDTH = 260.0, 70e-6, 1e-6  # rppd: ohm per square, end resistance (ohm m), width (m)


def overdrives():
    values = [VOV_LO * (FINE_LO / VOV_LO) ** (k / LOW_STEPS) for k in range(LOW_STEPS)]
    values += [FINE_LO * (FINE_HI / FINE_LO) ** (k / FINE_STEPS) for k in range(FINE_STEPS)]
    values += [FINE_HI * (VOV_HI / FINE_HI) ** (k / HIGH_STEPS) for k in range(HIGH_STEPS + 1)]
    assert len(values) == 32
    return values


def segment_lengths():
    """Length (um) of each of the 31 segments, from the tap-to-tap overdrive steps."""
    vov = overdrives()
    lengths = []
    for low, high in zip(vov, vov[1:]):
        ohm = STRING_OHM * (high - low) / (VOV_HI - VOV_LO)
        lengths.append((ohm - HEAD / WIDTH) * (WIDTH + 6e-9) / SHEET * 1e6)
    return lengths


def tree(prefix, taps, kind, bulk):
    """A binary tree of single-device switches; bit 0 picks between neighbouring taps."""
    lines, level, nodes = [], 0, taps
    while len(nodes) > 1:
        out = []
        for j in range(0, len(nodes), 2):
            node = f"{prefix}{level + 1}_{j // 2}" if len(nodes) > 2 else f"t{prefix}"
            if kind == "pmos":
                zero_gate, one_gate = f"bp{level}", f"bn{level}"  # on when low
            else:
                zero_gate, one_gate = f"bn{level}", f"bp{level}"  # on when high
            for child, gate in ((nodes[j], zero_gate), (nodes[j + 1], one_gate)):
                name = f"XS{prefix.upper()}{level}_{j}" if child == nodes[j] else f"XS{prefix.upper()}{level}_{j + 1}"
                size = "w=2u l=0.45u" if kind == "pmos" else "w=1u l=0.45u"
                lines.append(f"{name} {child} {gate} {node} {bulk} sg13_hv_{kind} {size} ng=1 m=1")
            out.append(node)
        nodes, level = out, level + 1
    return lines


def main():
    lengths = segment_lengths()
    vov = overdrives()
    lines = ["* typed out by tools/dacgen.py; edit the script and run it again",
             ".subckt dac vdd vss vhp vlp vln vhn b0 b1 b2 b3 b4 tp tn"]
    for bit in range(5):
        lines.append(f"XIN{bit} bn{bit} b{bit} vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1 ; bit inverter")
        lines.append(f"XIP{bit} bn{bit} b{bit} vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1")
        lines.append(f"XJN{bit} bp{bit} bn{bit} vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1 ; restores the true bit")
        lines.append(f"XJP{bit} bp{bit} bn{bit} vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1")
    upper = ["vlp"] + [f"u{k}" for k in range(1, 31)] + ["vhp"]
    lower = ["vln"] + [f"d{k}" for k in range(1, 31)] + ["vhn"]
    for k, length in enumerate(lengths):
        note = f" ; step {100 * (vov[k + 1] / vov[k] - 1):.1f}% of vov"
        lines.append(f"XRU{k + 1} {upper[k]} {upper[k + 1]} vss rppd w=1u l={length:.2f}u b=0 m=1{note}")
        lines.append(f"XRD{k + 1} {lower[k]} {lower[k + 1]} vss rppd w=1u l={length:.2f}u b=0 m=1 ; mirror of the upper segment")
    lines += tree("p", upper, "pmos", "vdd")
    lines += tree("n", lower, "nmos", "vss")
    lines.append("XWP tp vss cparasitic C=10f ; tree output wiring, estimated")
    lines.append("XWN tn vss cparasitic C=10f ; tree output wiring, estimated")
    lines.append(".ends")
    sys.stdout.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
