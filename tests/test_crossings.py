"""tools/crossings.py: the trim figures of each crossing read from signoff sim's lines."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import crossings  # noqa: E402

LOG = """trim ss_3v0_cold: f0_mhz=3.98, q=2.01, notch_db=41.5, notch_fm1_db=33.2, notch_fp1_db=36.0, f_code=25, q_code=17
agnd ss_3v0_cold: crossing_mhz=6.8, pm_deg=72.9
trim ff_3v6_hot: f0_mhz=4.03, q=1.97, notch_db=28.5, f_code=31, q_code=12
row notch, missed: 28.5 dB (at least 30) at ff_3v6_hot
"""


def test_reads_each_crossing_of_its_bench_only():
    found = crossings.figures(LOG, "trim")
    assert set(found) == {"ss_3v0_cold", "ff_3v6_hot"}
    assert found["ss_3v0_cold"]["notch_db"] == 41.5
    assert found["ss_3v0_cold"]["notch_fm1_db"] == 33.2
    assert found["ff_3v6_hot"]["f_code"] == 31
    assert "pm_deg" not in found["ss_3v0_cold"]


def test_table_marks_missing_crossing_and_missing_neighbour():
    rows = crossings.trim_table(crossings.figures(LOG, "trim"), ["ss_3v0_cold", "ff_3v6_hot", "ss_3v6_hot"])
    assert rows[2].startswith("| ss_3v0_cold | 3.98 | 2.01 | 41.5 | 33.2 | 36 |")
    assert "| - |" in rows[3]  # ff_3v6_hot has no f code above 31
    assert rows[4] == "| ss_3v6_hot | " + " | ".join(["no value"] * len(crossings.TRIM)) + " |"


def test_garbled_line_fails():
    with pytest.raises(ValueError):
        crossings.figures("trim ss_3v0_cold: f0_mhz 3.98\n", "trim")
    with pytest.raises(ValueError):
        crossings.figures("trim ss_3v0_cold: f0_mhz=abc\n", "trim")


def test_corners_in_the_order_of_the_configuration():
    config = Path(__file__).resolve().parent.parent / "signoff/crossings/crossings.toml"
    names = crossings.corners_of(config)
    assert len(names) == 10
    assert names[:2] == ["ss_3v0_cold", "ss_3v0_hot"]
