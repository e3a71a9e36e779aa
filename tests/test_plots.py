"""tools/plots.py: its configuration, the columns and figures it reads back, and the merge of two sweeps."""
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import plots  # noqa: E402

CONFIG = """include = "signoff/winquad.limits.toml"

[library]
cells = ["eres", "bias"]

[[bench]]
name = "trim"
command = "python3 -m simtester.bench trim"
cell = ["eres", "bias"]

[[bench]]
name = "eres"
deck = "benches/eres.sp"

[[fault]]
name = "bias_startup_gate"
patch = "tests/faults/bias_startup_gate.patch"
fails = "spec:bias_startup"

[[spec]]
name = "eres_hd2"
figure = "eres.hd2_dbc"
max = -50
"""

LOG = """note: f code 16 q code 16: notch 3.1642 MHz, peak 3.1781 MHz
f_code = 17
q_code = 18
f0_mhz = 3.98436
q = 1.99612
notch_db = 56.5
notch_mhz = 3.9602
pass = 1
note: plots: done
"""


def test_configuration_adds_the_bench_with_the_trim_cells_and_drops_faults():
    parsed = tomllib.loads(plots.configuration(CONFIG))
    benches = {bench["name"]: bench for bench in parsed["bench"]}
    assert set(benches) == {"trim", "eres", "plots"}
    assert benches["plots"]["cell"] == ["eres", "bias"]
    assert benches["plots"]["command"] == "python3 tools/plots.py bench"
    assert "fault" not in parsed
    assert parsed["include"] == "signoff/winquad.limits.toml"
    assert parsed["spec"][0]["name"] == "eres_hd2"


def test_configuration_without_a_trim_bench_or_with_a_plots_bench_fails():
    with pytest.raises(plots.PlotError):
        plots.configuration(CONFIG.replace('name = "trim"', 'name = "trim2"'))
    with pytest.raises(plots.PlotError):
        plots.configuration(CONFIG.replace('name = "eres"\ndeck', 'name = "plots"\ndeck'))


def test_figures_read_from_the_log(tmp_path):
    found = plots.read_figures(_write(tmp_path / "command.log", LOG))
    assert found["f_code"] == 17 and found["q_code"] == 18
    assert found["notch_db"] == 56.5
    assert found["f0_mhz"] == pytest.approx(3.98436)


def test_missing_or_garbled_figures_fail(tmp_path):
    with pytest.raises(plots.PlotError, match="not written"):
        plots.read_figures(tmp_path / "command.log")
    with pytest.raises(plots.PlotError, match="notch_db"):
        plots.read_figures(_write(tmp_path / "a.log", LOG.replace("notch_db = 56.5\n", "")))
    with pytest.raises(plots.PlotError, match="unreadable"):
        plots.read_figures(_write(tmp_path / "b.log", LOG.replace("56.5", "56..5")))
    with pytest.raises(plots.PlotError, match="not finite"):
        plots.read_figures(_write(tmp_path / "c.log", LOG.replace("56.5", "nan")))


def test_columns_written_are_read_back(tmp_path):
    rows = [(0, 2.01e6, 1.98), (1, 2.237e6, 2.004), (2, 2.49e6, 2.011)]
    plots.write_columns(tmp_path / "codes.txt", plots.CODE_TABLE, rows)
    table = plots.read_columns(tmp_path / "codes.txt", plots.CODE_TABLE)
    assert list(table["f_code"]) == [0, 1, 2]
    assert table["f0_hz"][1] == 2.237e6
    assert table["q"][2] == 2.011


@pytest.mark.parametrize("text, why", [
    ("# f_code f0_hz\n0 2e6\n1 2.2e6\n", "columns"),  # another header
    ("# f_code f0_hz q\n0 2e6 1.9\n1 2.2e6\n", "fields"),  # a short row
    ("# f_code f0_hz q\n0 2e6 1.9\n1 2.2e6 x\n", "could not convert"),
    ("# f_code f0_hz q\n0 2e6 1.9\n1 inf 2.0\n", "not finite"),
    ("# f_code f0_hz q\n0 2e6 1.9\n", "rows"),  # truncated
    ("", "columns"),
])
def test_garbled_columns_fail(tmp_path, text, why):
    with pytest.raises(plots.PlotError, match=why):
        plots.read_columns(_write(tmp_path / "codes.txt", text), plots.CODE_TABLE)


def _corner(folder, codes=None, response=None, thd=None):
    folder.mkdir(parents=True, exist_ok=True)
    _write(folder / "command.log", LOG)
    freq = np.geomspace(1e6, 16e6, 121)
    plots.write_columns(folder / "response.txt", plots.RESPONSE,
                        response if response is not None else [(f, -6.0, -1.0) for f in freq])
    plots.write_columns(folder / "codes.txt", plots.CODE_TABLE,
                        codes if codes is not None else [(k, 2e6 * 1.03**k, 2.0) for k in range(32)])
    plots.write_columns(folder / "thd.txt", plots.THD_TABLE,
                        thd if thd is not None else [(5, -60, 4.9), (20, -47, 19.6), (40, -38, 39)])
    return folder


def test_a_whole_corner_is_read(tmp_path):
    data = plots.read_corner(_corner(tmp_path / "typical"), thd=True)
    assert len(data["response"]["freq_hz"]) == 121
    assert data["codes"]["f0_hz"][31] == pytest.approx(2e6 * 1.03**31)
    assert list(data["thd"]["thd_dbc"]) == [-60, -47, -38]
    assert data["trimmed"]["q_code"] == 18


def test_a_corner_with_codes_missing_or_out_of_order_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="rows"):
        plots.read_corner(_corner(tmp_path / "a", codes=[(k, 2e6, 2.0) for k in range(31)]))
    swapped = [(k, 2e6, 2.0) for k in range(32)]
    swapped[3], swapped[4] = swapped[4], swapped[3]
    with pytest.raises(plots.PlotError, match="in order"):
        plots.read_corner(_corner(tmp_path / "b", codes=swapped))


def test_a_corner_with_falling_frequencies_or_no_thd_fails(tmp_path):
    freq = list(np.geomspace(1e6, 16e6, 121))
    freq[60], freq[61] = freq[61], freq[60]
    with pytest.raises(plots.PlotError, match="do not rise"):
        plots.read_corner(_corner(tmp_path / "a", response=[(f, -6.0, -1.0) for f in freq]))
    folder = _corner(tmp_path / "b")
    (folder / "thd.txt").unlink()
    assert "thd" not in plots.read_corner(folder)
    with pytest.raises(plots.PlotError, match="not written"):
        plots.read_corner(folder, thd=True)


def test_merge_keeps_rising_frequency_and_the_first_point_at_a_tie():
    log = {"freq_hz": np.array([1e6, 2e6, 4e6, 8e6]), "bandpass_db": np.array([-10.0, -4.0, 0.0, -6.0])}
    fine = {"freq_hz": np.array([3.5e6, 4e6, 4.5e6]), "bandpass_db": np.array([-1.0, 9.0, -1.5])}
    merged = plots.merge(log, fine)
    assert list(merged["freq_hz"]) == [1e6, 2e6, 3.5e6, 4e6, 4.5e6, 8e6]
    assert list(merged["bandpass_db"]) == [-10.0, -4.0, -1.0, 0.0, -1.5, -6.0]
    again = plots.merge(fine, log)
    assert list(again["freq_hz"]) == list(merged["freq_hz"])
    assert again["bandpass_db"][3] == 9.0


def _write(path, text):
    Path(path).write_text(text)
    return Path(path)


def test_provenance_names_the_one_commit_of_every_corner(tmp_path):
    folders = [tmp_path / corner for corner in ("typical", "slow")]
    for folder in folders:
        folder.mkdir()
        _write(folder / plots.REVISION, "dd92608\n")
    stamp = plots.provenance(folders)
    assert stamp.startswith("run of ") and stamp.endswith(" on dd92608")
    _write(folders[1] / plots.REVISION, "a878bb2\n")
    with pytest.raises(plots.PlotError, match="different"):
        plots.provenance(folders)
    (folders[1] / plots.REVISION).unlink()
    with pytest.raises(plots.PlotError, match="not written"):
        plots.provenance(folders)
