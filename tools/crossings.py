#!/usr/bin/env python3
"""Writes doc/crossings.md from a `make crossings` run: python3 tools/crossings.py OUT LOG STATUS."""
import datetime
import re
import sys
from pathlib import Path

TRIM = ("f0_mhz", "q", "notch_db", "notch_fm1_db", "notch_fp1_db", "f_code", "q_code")
_LINE = re.compile(r"^(\w+) (\w+): (.*)$")


def figures(log_text, bench):
    """{corner: {figure: value}} of one bench from signoff sim's lines 'BENCH CORNER: a=1, b=2'.

    A line of that bench that does not parse raises ValueError: a figure is never dropped quietly.
    """
    found = {}
    for line in log_text.splitlines():
        match = _LINE.match(line.strip())
        if not match or match[1] != bench:
            continue
        values = {}
        for pair in match[3].split(", "):
            name, sep, value = pair.partition("=")
            if not sep:
                raise ValueError(f"unreadable figure '{pair}' in: {line}")
            values[name.strip()] = float(value)
        found.setdefault(match[2], {}).update(values)
    return found


def trim_table(found, corners):
    """Markdown rows of the trim's figures, a crossing a row; a crossing without figures says so."""
    rows = ["| Crossing | " + " | ".join(TRIM) + " |", "|---" * (len(TRIM) + 1) + "|"]
    for corner in corners:
        values = found.get(corner, {})
        if not values:
            rows.append(f"| {corner} | " + " | ".join(["no value"] * len(TRIM)) + " |")
            continue
        rows.append(f"| {corner} | " + " | ".join(f"{values[name]:.4g}" if name in values else "-" for name in TRIM) + " |")
    return rows


def corners_of(config):
    return re.findall(r'^\[\[corner\]\]\s*\nname = "([^"]+)"', config.read_text(), flags=re.M)


def main():
    out, log, status = Path(sys.argv[1]), Path(sys.argv[2]), int(sys.argv[3])
    table = out / "spec/table.md"
    log_text = log.read_text()
    corners = corners_of(Path(__file__).resolve().parent.parent / "signoff/crossings/crossings.toml")
    lines = [
        "# Crossings",
        "",
        "The trim and each block's shortest bench at the crossings of the specification's ranges, on",
        "transistors (the drawn cells extracted, capacitance only; the rest schematics with estimated",
        "wire loads). Made by `make crossings` (tools/crossings.py) on",
        f"{datetime.date.today().isoformat()}; the run exited with status {status}. The crossings are in",
        "signoff/crossings/crossings.toml. This file is generated: edit the generator, not the file.",
        "",
        "## The trim at each crossing",
        "",
        "f0 and Q of the bandpass and the notch depth after the project's trim (simtester trim bench);",
        "the notch also one f code below and above the trimmed one, q code held ('-': that code is",
        "outside the dac).",
        "",
        *trim_table(figures(log_text, "trim"), corners),
        "",
        "## Rows",
        "",
        table.read_text().strip() if table.exists() else "The run wrote no table, so no row was judged.",
        "",
        "## Every printed figure",
        "",
        "```",
    ]
    lines += [line for line in log_text.splitlines() if line.strip()]
    lines += ["```", ""]
    sys.stdout.write("\n".join(lines))


if __name__ == "__main__":
    main()
