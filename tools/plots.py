#!/usr/bin/env python3
"""The datasheet's plots, from transistor runs through signoff sim.

    python3 tools/plots.py config signoff/winquad.toml > build/plots/plots.toml
    python3 tools/plots.py bench            the command bench 'plots', one corner, in $SIGNOFF_DIR
    python3 tools/plots.py draw RUN DOC     RUN is signoff sim's --out folder; writes DOC/plot_*.png

The bench powers the macro up once and, from that operating point, reads f0 and Q at every f
code (q code 16), trims, and sweeps ibp / iin and ibr / iin at the trimmed codes. At the typical
corner it also reads the bandpass THD at f0 against the input amplitude. It writes what the
plots need as columns in its run folder and prints the trimmed figures as 'name = number'.
"""
import datetime
import io
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

CORNERS = ("typical", "slow", "fast", "slow_hot", "fast_cold")
THD_CORNER = "typical"
BENCH = "plots"
CODES = 32
Q_CODE = 16
RESPONSE_SWEEP = (1.0e6, 16.0e6, 100)  # start, stop, points a decade
NOTCH_SPAN, NOTCH_POINTS = 1.25, 201  # the trim bench's notch window
AMPLITUDES_UA_PP = (2.5, 5.0, 10.0, 15.0, 20.0, 30.0, 40.0)

RESPONSE = ("freq_hz", "bandpass_db", "bandreject_db")
CODE_TABLE = ("f_code", "f0_hz", "q")
THD_TABLE = ("input_ua_pp", "thd_dbc", "fundamental_ua")
TRIMMED = ("f_code", "q_code", "f0_mhz", "q", "notch_db", "notch_mhz", "pass")

REVISION = "revision.txt"
SOURCES = ("cells", "netlist", "layout", "benches/harness.inc", "simtester", "trim")

FILES = {"response": ("response.txt", RESPONSE), "codes": ("codes.txt", CODE_TABLE), "thd": ("thd.txt", THD_TABLE)}


class PlotError(ValueError):
    """A run's output that cannot be plotted as it stands."""


# configuration

def configuration(text, command="python3 tools/plots.py bench"):
    """The project's configuration with its [[fault]] entries left out and the plots bench added.

    The bench lists the cells of the trim bench, so that the core is simulated as drawn and
    extracted wherever signoff/winquad.toml says so.
    """
    chunks = re.split(r"(?m)^(?=\[)", text)
    kept = [chunk for chunk in chunks if not chunk.startswith("[[fault]]")]
    parsed = tomllib.loads(text)
    trim = [bench for bench in parsed.get("bench", []) if bench.get("name") == "trim"]
    if len(trim) != 1 or "cell" not in trim[0]:
        raise PlotError("the configuration has no trim bench with its cells")
    if any(bench.get("name") == BENCH for bench in parsed.get("bench", [])):
        raise PlotError(f"the configuration already has a bench named {BENCH}")
    cells = ", ".join(f'"{cell}"' for cell in trim[0]["cell"])
    block = (f'\n[[bench]]\nname = "{BENCH}"\ncommand = "{command}"\nminutes = 30\ncell = [{cells}]\n')
    result = "".join(kept).rstrip("\n") + "\n" + block
    tomllib.loads(result)
    return result


# run output

def write_columns(path, names, rows):
    lines = ["# " + " ".join(names)] + [" ".join(f"{value:.9g}" for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def read_columns(path, names, least=2):
    """The columns of a file written by write_columns, as {name: array}; anything else fails."""
    path = Path(path)
    if not path.exists():
        raise PlotError(f"{path} was not written")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0].split() != ["#", *names]:
        raise PlotError(f"{path} does not begin with the columns {' '.join(names)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise PlotError(f"{path}:{number}: {len(fields)} fields, not {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError as error:
            raise PlotError(f"{path}:{number}: {error}") from error
        if not all(math.isfinite(value) for value in row):
            raise PlotError(f"{path}:{number}: a value that is not finite")
        rows.append(row)
    if len(rows) < least:
        raise PlotError(f"{path}: {len(rows)} rows, at least {least} needed")
    table = np.array(rows)
    return {name: table[:, index] for index, name in enumerate(names)}


def read_figures(path, names=TRIMMED):
    """The 'name = number' lines of a command bench's log; each of names must be there."""
    path = Path(path)
    if not path.exists():
        raise PlotError(f"{path} was not written")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if line.startswith("note:") or "=" not in line:
            continue
        name, _, value = (part.strip() for part in line.partition("="))
        if not re.fullmatch(r"\w+", name):
            continue
        try:
            found[name] = float(value)
        except ValueError as error:
            raise PlotError(f"{path}:{number}: unreadable figure '{line}'") from error
        if not math.isfinite(found[name]):
            raise PlotError(f"{path}:{number}: {name} is not finite")
    missing = [name for name in names if name not in found]
    if missing:
        raise PlotError(f"{path} gives no {', '.join(missing)}")
    return found


def read_corner(folder, thd=False):
    """Everything the plots take from one corner's run folder, checked."""
    folder = Path(folder)
    data = {"trimmed": read_figures(folder / "command.log")}
    name, columns = FILES["response"]
    response = read_columns(folder / name, columns, least=50)
    if np.any(np.diff(response["freq_hz"]) <= 0) or response["freq_hz"][0] <= 0:
        raise PlotError(f"{folder / name}: frequencies do not rise")
    data["response"] = response
    name, columns = FILES["codes"]
    codes = read_columns(folder / name, columns, least=CODES)
    if not np.array_equal(codes["f_code"], np.arange(CODES)):
        raise PlotError(f"{folder / name}: the f codes are not 0 to {CODES - 1} in order")
    if np.any(codes["f0_hz"] <= 0):
        raise PlotError(f"{folder / name}: an f0 that is not positive")
    data["codes"] = codes
    if thd:
        name, columns = FILES["thd"]
        table = read_columns(folder / name, columns, least=3)
        if np.any(np.diff(table["input_ua_pp"]) <= 0):
            raise PlotError(f"{folder / name}: the amplitudes do not rise")
        data["thd"] = table
    return data


def merge(first, second):
    """Two sweeps {column: array} with a freq_hz column as one, in rising frequency, the first's point kept at a tie."""
    freq = np.concatenate([first["freq_hz"], second["freq_hz"]])
    order = np.argsort(freq, kind="stable")
    keep = np.concatenate([[True], np.diff(freq[order]) > 1e-9 * freq[order][1:]])
    return {name: np.concatenate([first[name], second[name]])[order][keep] for name in first}


# the command bench

def run_bench(workdir, corner):
    from simtester import waveform
    from simtester.bench import CARRIER_AMPLITUDE, bandpass, note, run_trim, say
    from simtester.tester import SimulatedTester
    from trim import measure

    tester = SimulatedTester(workdir)

    # f0 at every f code, one power-up at code 0
    rows, guess = [], 2.4e6
    for code in range(CODES):
        tester.set_codes(code, Q_CODE)
        try:
            f0, q, falls = bandpass(tester, (guess / 1.8, guess * 2.2, 161))
        except measure.NotchAtEdge:
            f0, q, falls = bandpass(tester, (1.0e6, 12e6, 401))
        if not falls:
            note(f"f code {code}: the phase of ibp does not fall through its peak")
        rows.append((code, f0, q))
        guess = f0
        note(f"f code {code:2d}: bandpass peak {f0 / 1e6:.4f} MHz, q {q:.3f}")
    write_columns(workdir / FILES["codes"][0], CODE_TABLE, rows)

    result = run_trim(tester)
    if result is None:
        sys.exit("plots: the trim read nothing")
    f0, q, _ = bandpass(tester)
    notch_window = (result.reading.notch_hz / NOTCH_SPAN, result.reading.notch_hz * NOTCH_SPAN)
    reading = measure.read_notch(tester.sweep(*notch_window, NOTCH_POINTS))
    for name, value in (("f_code", result.f_code), ("q_code", result.q_code), ("f0_mhz", f0 / 1e6), ("q", q),
                        ("notch_db", reading.depth_db), ("notch_mhz", reading.notch_hz / 1e6),
                        ("pass", 1 if result.converged else 0)):
        say(name, value)

    # ibp / iin and ibr / iin at the trimmed codes: a log sweep and the notch's own window
    sweeps = []
    start, stop, per_decade = RESPONSE_SWEEP
    for command, points in ((f"ac dec {per_decade} {start:g} {stop:g}", int(per_decade * math.log10(stop / start)) + 1),
                            (f"ac lin {NOTCH_POINTS} {notch_window[0]:.10g} {notch_window[1]:.10g}", NOTCH_POINTS)):
        tester.ac(command, points)
        freq = np.real(tester.spice.vector("frequency"))
        bandpass_db = 20 * np.log10(np.abs(tester.spice.vector("vibp#branch")))
        bandreject_db = 20 * np.log10(np.abs(tester.spice.vector("vibr#branch")))
        sweeps.append({"freq_hz": freq, "bandpass_db": bandpass_db, "bandreject_db": bandreject_db})
    response = merge(*sweeps)
    write_columns(workdir / FILES["response"][0], RESPONSE, zip(*(response[name] for name in RESPONSE)))

    if corner != THD_CORNER:
        return

    # bandpass thd at f0 against the input, 16 periods a run as in the thd bench
    period, rows = 1 / f0, []
    tester.spice.command("save vibp#branch")
    for amplitude in AMPLITUDES_UA_PP:
        tester.spice.command(f"alter @iin[sin] = [ 0 {amplitude * 1e-6 / 2:g} {f0:.8g} 0 0 0 ]")
        tester.spice.command(f"tran {period / 200:.6g} {16 * period:.6g} 0 {period / 200:.6g}")
        time = np.real(tester.spice.vector("time"))
        current = np.real(tester.spice.vector("vibp#branch"))
        thd = waveform.thd_dbc(time, current, f0)
        fundamental = 1e6 * abs(waveform.phasors(time, current, f0)[0])
        rows.append((amplitude, thd, fundamental))
        note(f"input {amplitude:g} uA p-p: thd {thd:.2f} dBc, fundamental {fundamental:.3f} uA")
        if math.isclose(amplitude * 1e-6 / 2, CARRIER_AMPLITUDE):
            say("thd_20uapp_dbc", thd)
    write_columns(workdir / FILES["thd"][0], THD_TABLE, rows)


def bench():
    from simtester.bench import note
    from simtester.spice import SimulationError
    from simtester.tester import OperatingPointError

    workdir = Path(os.environ.get("SIGNOFF_DIR", "."))
    corner = os.environ.get("SIGNOFF_CORNER", "")
    (workdir / REVISION).write_text(revision() + "\n")
    try:
        run_bench(workdir, corner)
    except OperatingPointError as error:
        sys.exit(f"plots: the macro is not in its designed state: {error}")
    except (SimulationError, ValueError) as error:
        sys.exit(f"plots failed: {error}")
    note("plots: done")


# drawing

def revision():
    """The checkout's commit, and whether the circuits, the tester or the trim differ from it."""
    try:
        commit = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"], capture_output=True,
                                text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "--", *SOURCES],
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit"
    return commit + (" with local changes" if changed else "")


def provenance(folders):
    """'run of DATE on COMMIT' from the corners' run folders, which must name one commit."""
    revisions = set()
    for folder in folders:
        path = Path(folder) / REVISION
        if not path.exists():
            raise PlotError(f"{path} was not written")
        revisions.add(path.read_text().strip())
    if len(revisions) != 1 or "" in revisions:
        raise PlotError(f"the corners ran on different or unnamed commits: {', '.join(sorted(revisions))}")
    date = max(datetime.datetime.fromtimestamp((Path(folder) / REVISION).stat().st_mtime, datetime.timezone.utc)
               for folder in folders)
    return f"run of {date:%Y-%m-%d} on {revisions.pop()}"


def draw(run, doc):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from PIL import Image

    run, doc = Path(run), Path(doc)
    folders = {corner: run / "spec" / BENCH / corner for corner in CORNERS}
    data = {corner: read_corner(folder, thd=corner == THD_CORNER) for corner, folder in folders.items()}
    stamp = provenance(folders.values())
    source = "transistors, core extracted (capacitance only), other cells schematic"
    colours = dict(zip(CORNERS, ("black", "tab:blue", "tab:red", "tab:purple", "tab:orange")))
    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3, "lines.linewidth": 1.0})

    def finish(figure, name):
        figure.text(0.01, 0.005, f"{source}; signoff sim, {stamp}", fontsize=6, color="0.35", va="bottom")
        # a palette of 64 colours keeps each plot near 30 kB
        buffer = io.BytesIO()
        figure.savefig(buffer, format="png", dpi=100)
        plt.close(figure)
        Image.open(buffer).convert("RGB").quantize(colors=64).save(doc / name, optimize=True)
        print(f"{doc / name}: {(doc / name).stat().st_size / 1024:.0f} kB, {stamp}")

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True)
    for corner, values in data.items():
        trimmed, response = values["trimmed"], values["response"]
        label = f"{corner}: codes {trimmed['f_code']:.0f}, {trimmed['q_code']:.0f}; notch {trimmed['notch_db']:.1f} dB"
        if trimmed["pass"] != 1:
            label += ", trim not converged"
            print(f"plots: the trim did not converge at {corner}; its best codes are plotted", file=sys.stderr)
        top.plot(response["freq_hz"] / 1e6, response["bandpass_db"], color=colours[corner], label=label)
        bottom.plot(response["freq_hz"] / 1e6, response["bandreject_db"], color=colours[corner], label=label)
    top.set_ylabel("|ibp / iin| (dB)")
    top.set_ylim(-20, 3)
    top.set_title("Bandpass and bandreject after trim, five corners", fontsize=9)
    bottom.set_ylabel("|ibr / iin| (dB)")
    bottom.set_ylim(-70, 5)
    bottom.set_xscale("log")
    bottom.set_xlabel("frequency (MHz)")
    bottom.set_xticks([1, 2, 3, 4, 5, 6, 8, 10, 16], ["1", "2", "3", "4", "5", "6", "8", "10", "16"])
    bottom.minorticks_off()
    bottom.legend(loc="lower left", fontsize=6.5)
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    finish(figure, "plot_response.png")

    figure, axes = plt.subplots(figsize=(6.4, 3.8))
    for corner, values in data.items():
        codes = values["codes"]
        axes.plot(codes["f_code"], codes["f0_hz"] / 1e6, marker=".", markersize=3, color=colours[corner], label=corner)
    axes.axhspan(3.92, 4.08, color="tab:green", alpha=0.2, label="4.0 MHz +-2%")
    axes.axhline(3.2, color="0.5", linestyle="--", linewidth=0.8)
    axes.axhline(5.0, color="0.5", linestyle="--", linewidth=0.8, label="span 3.2 to 5.0 MHz")
    axes.set_xlabel("f code (q code 16)")
    axes.set_ylabel("bandpass f0 (MHz)")
    axes.set_xlim(0, CODES - 1)
    axes.set_title("Bandpass centre against the f code, untrimmed, five corners", fontsize=9)
    axes.legend(loc="upper left", fontsize=7)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    finish(figure, "plot_fcode.png")

    figure, axes = plt.subplots(figsize=(6.4, 3.4))
    thd, trimmed = data[THD_CORNER]["thd"], data[THD_CORNER]["trimmed"]
    axes.plot(thd["input_ua_pp"], thd["thd_dbc"], marker="o", markersize=3, color="black",
              label=f"{THD_CORNER}, f0 {trimmed['f0_mhz']:.3f} MHz")
    axes.axhline(-40, color="tab:red", linestyle="--", linewidth=0.8, label="-40 dBc at 20 uA p-p")
    axes.axvline(20, color="tab:red", linestyle=":", linewidth=0.8)
    axes.set_xlabel("input current at f0 (uA p-p)")
    axes.set_ylabel("bandpass THD (dBc)")
    axes.set_xlim(0, 42)
    axes.set_title("Bandpass THD against input amplitude after trim, typical", fontsize=9)
    axes.legend(loc="upper left", fontsize=7)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    finish(figure, "plot_thd.png")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["config"] and len(argv) == 2:
        sys.stdout.write(configuration(Path(argv[1]).read_text()))
    elif argv == ["bench"]:
        bench()
    elif argv[:1] == ["draw"] and len(argv) == 3:
        try:
            draw(argv[1], argv[2])
        except PlotError as error:
            sys.exit(f"plots: {error}")
    else:
        sys.exit("usage: python3 tools/plots.py config CONFIG | bench | draw RUN DOC")


if __name__ == "__main__":
    main()
