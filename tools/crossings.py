#!/usr/bin/env python3
"""Writes doc/crossings.md from a `make crossings` run: python3 tools/crossings.py OUT LOG STATUS."""
import datetime
import sys
from pathlib import Path


def main():
    out, log, status = Path(sys.argv[1]), Path(sys.argv[2]), int(sys.argv[3])
    table = out / "spec/table.md"
    lines = [
        "# Crossings",
        "",
        "Each block's shortest bench at the crossings of the specification's ranges, on transistors",
        "(schematics with estimated wire loads). Made by `make crossings` (tools/crossings.py) on",
        f"{datetime.date.today().isoformat()}; the run exited with status {status}. The corners are in",
        "signoff/crossings/crossings.toml. This file is generated: edit the generator, not the file.",
        "",
        "## Rows",
        "",
        table.read_text().strip() if table.exists() else "The run wrote no table, so no row was judged.",
        "",
        "## Every printed figure",
        "",
        "```",
    ]
    lines += [line for line in log.read_text().splitlines() if line.strip()]
    lines += ["```", ""]
    sys.stdout.write("\n".join(lines))


if __name__ == "__main__":
    main()
