#!/usr/bin/env python3
"""Writes doc/model_records.md from a `make records` run: python3 tools/records.py OUT STATUS.

OUT holds signoff sim's run folders (OUT/codes, OUT/temp, OUT/thd); each run's command.log has the
bench's figures as 'name = value' lines (signoff's own summary line shortens long lists, so it is
not read). A figure line that does not parse fails.
"""
import datetime
import re
import subprocess
import sys
from pathlib import Path

CORNERS = ("typical", "slow", "fast", "slow_hot", "fast_cold")
_CODES = re.compile(r"^f(\d+)_q(\d+)_(f0_mhz|q)$")
HELD = (15, 15)


_FIGURE = re.compile(r"^(\w+) = (\S+)$")


def run_figures(text):
    """{name: value} from a run's command.log: its 'name = value' lines; notes and the rest are left."""
    values = {}
    for line in text.splitlines():
        match = _FIGURE.match(line.strip())
        if match:
            try:
                values[match[1]] = float(match[2])
            except ValueError:
                raise ValueError(f"unreadable figure line: {line}") from None
    return values


def folder_figures(folder):
    """{run folder name: {name: value}} of a bench's runs under folder (none if it is missing)."""
    folder = Path(folder)
    if not folder.is_dir():
        return {}
    return {run.name: run_figures((run / "command.log").read_text())
            for run in sorted(folder.iterdir()) if (run / "command.log").exists()}


def by_codes(values):
    """{(f code, q code): {'f0_mhz': .., 'q': ..}} from a model_records run's figures."""
    codes = {}
    for name, value in values.items():
        match = _CODES.match(name)
        if not match:
            raise ValueError(f"a model_records figure not of the form fN_qM_f0_mhz or fN_qM_q: {name}")
        codes.setdefault((int(match[1]), int(match[2])), {})[match[3]] = value
    return codes


def cell(codes, pair, key, digits):
    value = codes.get(pair, {}).get(key)
    return "no peak" if value is None else f"{value:.{digits}f}"


def code_table(found, vary):
    """f0 and Q at every f code (q 16) or every q code (f 16), a column pair a corner."""
    tables = {corner: by_codes(found.get(corner, {})) for corner in CORNERS}
    rows = ["| code | " + " | ".join(f"{c} f0 (MHz) | {c} Q" for c in CORNERS) + " |",
            "|---" * (1 + 2 * len(CORNERS)) + "|"]
    for code in range(32):
        pair = (code, 16) if vary == "f" else (16, code)
        rows.append(f"| {code} | " + " | ".join(f"{cell(tables[c], pair, 'f0_mhz', 3)} | {cell(tables[c], pair, 'q', 3)}"
                                               for c in CORNERS) + " |")
    return rows


_THD = re.compile(r"^thd_(\d+)ua_dbc$")


def thd_points(values):
    """(input in uA p-p, THD in dBc), smallest input first."""
    points = []
    for name, value in values.items():
        match = _THD.match(name)
        if not match:
            raise ValueError(f"a thd_sweep figure not of the form thd_NuA_dbc: {name}")
        points.append((int(match[1]), value))
    return sorted(points)


def commit():
    """The checkout's commit, with '+' where the tree differs from it."""
    root = Path(__file__).resolve().parent.parent
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root, capture_output=True, text=True)
    if head.returncode != 0:
        return "unknown (not a git checkout)"
    return head.stdout.strip() + ("+" if dirty.stdout.strip() else "")


def main():
    out, status = Path(sys.argv[1]), int(sys.argv[2])
    corners = folder_figures(out / "codes/spec/model_records")
    temps = sorted(((float(name.split("_temp_")[1]), values)
                    for name, values in folder_figures(out / "temp/spec/model_records").items()), key=lambda item: item[0])
    thd = folder_figures(out / "thd/spec/thd_sweep")
    lines = [
        "# Records of the model and of THD against amplitude",
        "",
        f"Made by `make records` (signoff/records/records.toml, tools/records.py) on {datetime.date.today().isoformat()}",
        f"from commit {commit()}; its runs exited with status {status}. This file is generated: edit the generator,",
        "not the file.",
        "f0 and Q below are the compiled Verilog-A model's (model/winquad.va), its parameters fitted from",
        "the block benches at each corner with the core extracted (simtester/model.py); the model meets",
        "the transistors within the model_f0 row at f codes 0, 16 and 31. 'no peak': no bandpass peak",
        "from 1 to 24 MHz. The THD record is on transistors, not on the model.",
        "",
        "## f0 and Q against the f code (q code 16), model, five corners",
        "",
        *code_table(corners, "f"),
        "",
        "## f0 and Q against the q code (f code 16), model, five corners",
        "",
        *code_table(corners, "q"),
        "",
        f"## f0 against temperature, typical process and 3.3 V, codes {HELD} held, model",
        "",
        "| temperature (C) | f0 (MHz) | Q |",
        "|---|---|---|",
    ]
    codes_at = [(temp, by_codes(values)) for temp, values in temps]
    for temp, codes in codes_at:
        lines.append(f"| {temp:g} | {cell(codes, HELD, 'f0_mhz', 4)} | {cell(codes, HELD, 'q', 3)} |")
    if not codes_at:
        lines.append("| no run | | |")
    lines += ["", "## Bandpass THD against input amplitude at f0 after trim, typical, transistors", "",
              "| input (uA p-p) | THD (dBc) |", "|---|---|"]
    values = thd.get("typical", {})
    for amplitude, value in thd_points(values):
        lines.append(f"| {amplitude} | {value:.1f} |")
    if not values:
        lines.append("| no run | |")
    sys.stdout.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
