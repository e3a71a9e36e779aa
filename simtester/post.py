"""Figures read from waveforms that plain decks write in $SIGNOFF_DIR: python3 -m simtester.post JOB."""
import math
import os
import sys
from pathlib import Path

import numpy as np

from . import waveform
from .loop import LoopError, phase_margin

CODES = (0, 16, 31)


def worst(values, key=lambda value: value):
    """The entry of values that key ranks lowest; an empty list has no worst."""
    values = list(values)
    if not values:
        raise ValueError("no values to rank")
    return min(values, key=key)


def read_wrdata(path):
    """Columns (time, value) of an ngspice wrdata file of one real vector."""
    path = Path(path)
    if not path.exists():
        raise waveform.WaveformError(f"{path} was not written")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise waveform.WaveformError(f"{path}: {error}") from error
    if table.shape[1] != 2 or len(table) < 2:
        raise waveform.WaveformError(f"{path} does not hold one time and one value column")
    return table[:, 0], table[:, 1]


def read_complex(path):
    """Frequencies and complex values of an ngspice wrdata file of one complex vector."""
    path = Path(path)
    if not path.exists():
        raise waveform.WaveformError(f"{path} was not written")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise waveform.WaveformError(f"{path}: {error}") from error
    if table.shape[1] != 3 or len(table) < 1:
        raise waveform.WaveformError(f"{path} does not hold one frequency and one complex column")
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


def agnd_margin(folder):
    freq, loop = read_complex(Path(folder) / "agnd_loop.txt")
    margin, crossing = phase_margin(freq, loop)
    print(f"crossing_mhz = {crossing / 1e6:.6g}")
    print(f"pm_deg = {margin:.6g}")


def xloop_margins(folder):
    """Worst x-loop margin and worst port phase at 4 MHz of each mo-dvcc over the f codes."""
    folder = Path(folder)
    for port in (1, 2):
        margins, phases = [], []
        for code in CODES:
            freq, loop = read_complex(folder / f"loop{port}_{code}")
            # swept from above the loop's dominant pole, so it starts near -90 deg
            margin, crossing = phase_margin(freq, loop, start_phase=(-135, 10))
            _, value = read_complex(folder / f"port{port}_{code}")
            phase = math.degrees(np.angle(value[0]))
            print(f"note: f code {code}: x loop {port} crosses at {crossing / 1e6:.1f} MHz with {margin:.1f} deg, "
                  f"port phase {phase:.3f} deg", file=sys.stderr)
            margins.append(margin)
            phases.append(phase)
        print(f"pm{port}_deg = {worst(margins):.6g}")
        print(f"phase{port}_deg = {worst(phases, key=lambda value: -abs(value)):.6g}")


def eres_hd2(folder, frequency=4e6):
    time, current = read_wrdata(Path(folder) / "eres_tran.txt")
    parts = waveform.phasors(time, current, frequency, periods=8, count=2)
    print(f"hd2_dbc = {20 * math.log10(abs(parts[1]) / abs(parts[0])):.6g}")


if __name__ == "__main__":
    jobs = {"eres": eres_hd2, "agnd": agnd_margin, "xloop": xloop_margins}
    if len(sys.argv) != 2 or sys.argv[1] not in jobs:
        sys.exit(f"usage: python3 -m simtester.post {{{'|'.join(jobs)}}}")
    try:
        jobs[sys.argv[1]](os.environ["SIGNOFF_DIR"])
    except (waveform.WaveformError, LoopError) as error:
        sys.exit(f"{sys.argv[1]}: {error}")
