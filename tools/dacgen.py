#!/usr/bin/env python3
"""Types the two mirrored rppd strings into the drawn cells/dac.sch.

The rest of the dac's schematic (bit buffers and the two 5-bit switch trees, as
instance arrays) is drawn; this script writes only the string segments, whose
lengths follow the step law below, between the sheet's two marker texts:
    python3 tools/dacgen.py cells/dac.sch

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


BEGIN = "T {begin of the strings typed in by tools/dacgen.py}"
END = "T {end of the strings typed in by tools/dacgen.py}"
PITCH = 100  # sheet units from one segment to the next


def string_lines(x, taps, name, lengths, notes):
    """A column of rppd segments from taps[0] (top) to taps[-1], with a label on every tap."""
    lines = []
    for k, length in enumerate(lengths):
        y = PITCH * k
        lines.append(f"C {{sg13g2_pr/rppd.sym}} {x} {y} 0 0 {{name={name}{k + 1} body=vss w=1u l={length:.2f}u b=0 m=1 model=rppd spiceprefix=X}}")
        if notes[k]:
            lines.append(f"T {{{notes[k]}}} {x + 20} {y - 10} 0 0 0.2 0.2 {{}}")
    for k, tap in enumerate(taps):
        y = PITCH * k - 50  # halfway between segment k-1's lower pin and segment k's upper pin
        if k > 0:
            lines.append(f"N {x} {y - 20} {x} {y} {{lab={tap}}}")
        if k < len(taps) - 1:
            lines.append(f"N {x} {y} {x} {y + 20} {{lab={tap}}}")
        lines.append(f"C {{lab_pin.sym}} {x} {y} 0 1 {{name=l{name}{k} sig_type=std_logic lab={tap}}}")
    return lines


def main(path):
    lengths = segment_lengths()
    vov = overdrives()
    upper = ["vlp"] + [f"u{k}" for k in range(1, 31)] + ["vhp"]
    lower = ["vln"] + [f"d{k}" for k in range(1, 31)] + ["vhn"]
    steps = [f"step {100 * (vov[k + 1] / vov[k] - 1):.1f}% of vov" for k in range(31)]
    lines = [BEGIN + " 0 -120 0 0 0.25 0.25 {}"]
    lines.append("T {upper string, vlp to vhp: 128 kohm of 1 um rppd} -20 -160 0 0 0.25 0.25 {}")
    lines += string_lines(0, upper, "RU", lengths, steps)
    lines.append("T {lower string, vln to vhn: the upper one mirrored about agnd} 480 -160 0 0 0.25 0.25 {}")
    lines += string_lines(500, lower, "RD", lengths, ["mirror of the upper segment"] + [""] * 30)
    lines.append(END + f" 0 {PITCH * 32 + 100} 0 0 0.25 0.25 {{}}")
    with open(path) as handle:
        sheet = handle.read().splitlines()
    begin = [i for i, line in enumerate(sheet) if line.startswith(BEGIN)]
    end = [i for i, line in enumerate(sheet) if line.startswith(END)]
    if len(begin) != 1 or len(end) != 1 or end[0] < begin[0]:
        sys.exit(f"{path}: no single pair of string markers")
    sheet[begin[0]:end[0] + 1] = lines
    with open(path, "w") as handle:
        handle.write("\n".join(sheet) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: dacgen.py cells/dac.sch")
    main(sys.argv[1])
