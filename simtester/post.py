"""Figures read from waveforms that plain decks write in $SIGNOFF_DIR: python3 -m simtester.post JOB."""
import math
import os
import sys
from pathlib import Path

import numpy as np

from . import waveform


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


def eres_hd2(folder, frequency=4e6):
    time, current = read_wrdata(Path(folder) / "eres_tran.txt")
    parts = waveform.phasors(time, current, frequency, periods=8, count=2)
    print(f"hd2_dbc = {20 * math.log10(abs(parts[1]) / abs(parts[0])):.6g}")


if __name__ == "__main__":
    jobs = {"eres": eres_hd2}
    if len(sys.argv) != 2 or sys.argv[1] not in jobs:
        sys.exit(f"usage: python3 -m simtester.post {{{'|'.join(jobs)}}}")
    try:
        jobs[sys.argv[1]](os.environ["SIGNOFF_DIR"])
    except waveform.WaveformError as error:
        sys.exit(f"{sys.argv[1]}: {error}")
