"""tools/dacgen.py types the string segments into the drawn cells/dac.sch."""
import importlib.util
import re
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
_spec = importlib.util.spec_from_file_location("dacgen", ROOT / "tools" / "dacgen.py")
dacgen = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(dacgen)


def test_committed_sheet_is_what_the_script_types(tmp_path):
    copy = tmp_path / "dac.sch"
    shutil.copy(ROOT / "cells" / "dac.sch", copy)
    dacgen.main(str(copy))
    assert copy.read_text() == (ROOT / "cells" / "dac.sch").read_text()


def test_segments_follow_the_law(tmp_path):
    copy = tmp_path / "dac.sch"
    shutil.copy(ROOT / "cells" / "dac.sch", copy)
    dacgen.main(str(copy))
    lengths = {m[0]: float(m[1]) for m in re.findall(r"name=(R[UD]\d+) body=vss w=1u l=([0-9.]+)u", copy.read_text())}
    assert len(lengths) == 62
    # the fine steps (2.17%) are about a fifth of the coarse low ones (11.3%)
    assert lengths["RU3"] / lengths["RU1"] == pytest.approx(8.01 / 34.57, rel=0.01)
    for k in range(1, 32):
        assert lengths[f"RU{k}"] == lengths[f"RD{k}"]


def test_sheet_without_markers_fails(tmp_path):
    copy = tmp_path / "dac.sch"
    copy.write_text("v {xschem version=3.4.8RC file_version=1.3}\nT {no markers} 0 0 0 0 0.2 0.2 {}\n")
    with pytest.raises(SystemExit):
        dacgen.main(str(copy))


def test_layout_draws_the_segments_of_the_sheet():
    """layout/dac.tcl types the same 31 lengths in (LVS holds the drawing to the sheet)."""
    text = (ROOT / "layout" / "dac.tcl").read_text()
    drawn = [float(word) for word in re.search(r"set SEG \{([^}]*)\}", text)[1].split()]
    assert drawn == [round(length, 2) for length in dacgen.segment_lengths()]
