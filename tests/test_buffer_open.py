"""Tests of the writer of the loop bench's opened output stage."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import buffer_open  # noqa: E402

STAGE = """\
* two-device stage
.subckt buffer_stage AOUT SUM VOUT VBA VBQ PDI PDB AVDD AVSS
XMC VOUT GC OUTB AVSS sg13_lv_nmos w=1u l=1u
XMG GC OUTB tail AVDD sg13_lv_pmos w=1u
+ l=1u
.ends buffer_stage
.subckt other A B
XMO GC A B B sg13_lv_nmos w=1u l=1u
.ends other
"""


def test_drains_on_gc_move_and_gates_stay():
    lines = buffer_open.open_stage(STAGE).splitlines()
    assert ".subckt buffer_stage_open AOUT SUM VOUT VBA VBQ PDI PDB AVDD AVSS GCA GC" in lines
    assert "XMC VOUT GC OUTB AVSS sg13_lv_nmos w=1u l=1u" in lines
    assert "XMG GCA OUTB tail AVDD sg13_lv_pmos w=1u l=1u" in lines
    assert lines[-1] == ".ends buffer_stage_open"
    assert not any(line.startswith("XMO") for line in lines)


def test_cell_has_one_break():
    text = buffer_open.open_stage((ROOT / "cells" / "buffer.spice").read_text())
    drains = [line.split()[0] for line in text.splitlines() if line.split()[1:2] == ["GCA"]]
    gates = [line.split()[0] for line in text.splitlines() if line.split()[2:3] == ["GC"]]
    assert drains == ["XMGB", "XMGL2", "XMPDC"]
    assert gates == ["XMLC2A", "XMLC2B", "XMLC2C", "XMLC2D"]


@pytest.mark.parametrize("text", [STAGE.replace("buffer_stage", "buffer_amp"),
                                  STAGE.replace(".ends buffer_stage\n", ""),
                                  STAGE.replace("XMG GC", "XMG GX")])
def test_missing_stage_or_break_fails(text):
    with pytest.raises(ValueError):
        buffer_open.open_stage(text)


def test_missing_input_fails(tmp_path):
    done = subprocess.run([sys.executable, ROOT / "benches" / "buffer_open.py", "-i", tmp_path / "absent.spice",
                           "-o", tmp_path / "out.spice"], capture_output=True, text=True)
    assert done.returncode != 0
    assert not (tmp_path / "out.spice").exists()


def test_committed_stage_is_current():
    expected = buffer_open.open_stage((ROOT / "cells" / "buffer.spice").read_text())
    assert (ROOT / "benches" / "buffer_open.spice").read_text() == expected
