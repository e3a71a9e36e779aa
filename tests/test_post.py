import numpy as np
import pytest

from simtester.post import eres_hd2, read_wrdata
from simtester.waveform import WaveformError


def write(folder, second):
    time = np.arange(0, 2.25e-6, 1e-9)
    current = 10e-6 * np.sin(2 * np.pi * 4e6 * time) + second * np.cos(2 * np.pi * 8e6 * time)
    np.savetxt(folder / "eres_tran.txt", np.column_stack([time, current]))


def test_hd2_of_a_known_waveform(tmp_path, capsys):
    write(tmp_path, 10e-9)
    eres_hd2(tmp_path)
    value = float(capsys.readouterr().out.split("=")[1])
    assert value == pytest.approx(-60.0, abs=0.1)


def test_a_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(WaveformError):
        eres_hd2(tmp_path)
    (tmp_path / "eres_tran.txt").write_text("time value\n1 2 3\n")
    with pytest.raises(WaveformError):
        read_wrdata(tmp_path / "eres_tran.txt")
