"""tools/records.py: the model's records read from signoff sim's lines."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import records  # noqa: E402

TYPICAL = {"f0_q16_f0_mhz": 2.3342, "f0_q16_q": 3.146, "f16_q16_f0_mhz": 4.0743, "f16_q16_q": 1.98}


def test_figures_by_codes_keep_f_and_q_apart():
    codes = records.by_codes(TYPICAL)
    assert codes[(0, 16)] == {"f0_mhz": 2.3342, "q": 3.146}
    assert codes[(16, 16)]["q"] == 1.98


def test_a_code_without_a_peak_is_said_so_and_the_codes_keep_their_order():
    table = records.code_table({"typical": TYPICAL}, "f")
    assert table[2].startswith("| 0 | 2.334 | 3.146 | no peak | no peak |")
    assert table[2 + 16].startswith("| 16 | 4.074 | 1.980 |")
    # f code and q code are not swapped: f0 at (f 0, q 16) is not in the q-code table's row 0
    assert records.code_table({"typical": TYPICAL}, "q")[2].startswith("| 0 | no peak")


def test_garbled_figures_fail():
    with pytest.raises(ValueError):
        records.by_codes({"f0_mhz": 2.3})
    with pytest.raises(ValueError):
        records.run_figures("thd_5ua_dbc = abc\n")


def test_thd_points_in_order_of_amplitude_and_garbled_names_fail():
    assert records.thd_points({"thd_40ua_dbc": -31.2, "thd_5ua_dbc": -55.1}) == [(5, -55.1), (40, -31.2)]
    with pytest.raises(ValueError):
        records.thd_points({"thd_dbc": -40.0})


def test_a_runs_figures_are_its_name_value_lines(tmp_path):
    run = tmp_path / "codes/spec/model_records/typical"
    run.mkdir(parents=True)
    (run / "command.log").write_text("note: model, f code 0 q code 16: bandpass peak 2.3 MHz\nf0_q16_f0_mhz = 2.33435\n"
                                     "f0_q16_q = 3.12242\n")
    found = records.folder_figures(tmp_path / "codes/spec/model_records")
    assert found == {"typical": {"f0_q16_f0_mhz": 2.33435, "f0_q16_q": 3.12242}}
    assert records.folder_figures(tmp_path / "temp/spec/model_records") == {}
    (run / "command.log").write_text("f0_q16_f0_mhz = 2.3 and 98 more\n")
    assert records.folder_figures(tmp_path / "codes/spec/model_records") == {"typical": {}}
    (run / "command.log").write_text("f0_q16_f0_mhz = abc\n")
    with pytest.raises(ValueError):
        records.folder_figures(tmp_path / "codes/spec/model_records")
