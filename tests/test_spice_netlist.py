"""Tests of the gate-level SPICE writer."""

import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))
import spice_netlist  # noqa: E402

CASE = ROOT / "tests" / "cases" / "two_cells.json"
LIBRARY = """\
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
.ends
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_nand2_1 Y A B VDD VSS
.ends
"""


@pytest.fixture
def library(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(LIBRARY)
    return path


def write(design, library):
    return spice_netlist.netlist(design, "top", library, "VDDL", "AVSS").splitlines()


def test_pins_follow_the_kit_order(library):
    lines = write(json.loads(CASE.read_text()), library)
    assert lines[1] == ".subckt top CLK RST_N Q VDDL AVSS"
    assert "xQ Q CLK abc_12_next RST_N VDDL AVSS sg13g2_dfrbpq_1" in lines
    assert "xabc_12_next abc_12_next Q VDDL AVSS sg13g2_inv_1" in lines


def test_constants_go_to_the_rails(library):
    lines = write(json.loads(CASE.read_text()), library)
    assert "xcount_0 count_0 VDDL AVSS VDDL AVSS sg13g2_nand2_1" in lines


def test_swapped_rails_are_seen(library):
    lines = spice_netlist.netlist(json.loads(CASE.read_text()), "top", library, "AVSS", "VDDL").splitlines()
    assert "xcount_0 count_0 AVSS VDDL AVSS VDDL sg13g2_nand2_1" in lines


def test_unknown_cell_fails(library):
    design = json.loads(CASE.read_text())
    design["modules"]["top"]["cells"]["inverter"]["type"] = "sg13g2_inv_9"
    with pytest.raises(SystemExit, match="sg13g2_inv_9"):
        write(design, library)


def test_open_pin_fails(library):
    design = json.loads(CASE.read_text())
    del design["modules"]["top"]["cells"]["flop"]["connections"]["D"]
    with pytest.raises(SystemExit, match="pin D"):
        write(design, library)


def test_garbled_or_missing_input_fails(tmp_path, library):
    script = ROOT / "flow" / "spice_netlist.py"
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"modules": {"top": ')
    for source in (garbled, tmp_path / "absent.json"):
        done = subprocess.run([sys.executable, script, source, library, tmp_path / "out.spice", "--top", "top"],
                              capture_output=True, text=True)
        assert done.returncode != 0
        assert not (tmp_path / "out.spice").exists()


def test_missing_top_fails(tmp_path, library):
    script = ROOT / "flow" / "spice_netlist.py"
    done = subprocess.run([sys.executable, script, CASE, library, tmp_path / "out.spice", "--top", "other"],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "no module other" in done.stderr
