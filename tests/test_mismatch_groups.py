"""Tests of the mismatch-group writer."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import mismatch_groups  # noqa: E402


def test_quiet_line_keeps_the_size_reason():
    line = "XM4_1 VOUT GN AVSS AVSS sg13_lv_nmos w=1u l=30u $ replica of M6"
    assert mismatch_groups.quiet_line(line) == "XM4_1 VOUT GN AVSS AVSS sg13_lv_nmos w=1u l=30u mm_ok=0 $ replica of M6"
    assert mismatch_groups.quiet_line("XRD VOUT AVSS AVSS rhigh w=0.5u l=111u b=1") == "XRD VOUT AVSS AVSS rhigh w=0.5u l=111u b=1 mm_ok=0"


def test_same_name_in_another_cell_is_not_in_the_group():
    assert mismatch_groups.in_group("m3_m4", "neuron.spice", "XM3_2")
    assert not mismatch_groups.in_group("m3_m4", "buffer.spice", "XM3")
    assert not mismatch_groups.in_group("m3_m4", "neuron.spice", "XM1")


def test_rest_is_every_device_outside_the_groups():
    assert mismatch_groups.in_group("rest", "buffer.spice", "XM3")
    assert mismatch_groups.in_group("rest", "neuron.spice", "XM2A")
    assert not mismatch_groups.in_group("rest", "buffer.spice", "XMLB2C")
    assert not mismatch_groups.in_group("rest", "neuron.spice", "XRU")


def test_variant_holds_mismatch_on_the_group_alone(tmp_path):
    mismatch_groups.write_variant("m5_m6", tmp_path)
    divider = (tmp_path / "m5_m6" / "cells" / "divider.spice").read_text()
    neuron = (tmp_path / "m5_m6" / "cells" / "neuron.spice").read_text()
    assert all("mm_ok" not in line for line in divider.splitlines() if line.startswith(("XM5_", "XM6_")))
    assert all("mm_ok=0" in line for line in neuron.splitlines() if line.startswith(("XM3_", "XM4_", "XRU")))
    config = (tmp_path / "m5_m6.toml").read_text()
    assert 'schematic = "cells/{cell}.spice"' not in config


def test_unknown_group_fails():
    with pytest.raises(KeyError):
        mismatch_groups.in_group("m7", "neuron.spice", "XM3_1")
