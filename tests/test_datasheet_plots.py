"""The datasheet plot script's readers of run logs."""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import datasheet_plots  # noqa: E402


def write_transfer(path, codes):
    lines = ["noise before", "max_error_pct = 4.7"]
    lines += [f"transfer_point {code} {1 / (1 + math.exp(-code / 10)):.6g}" for code in codes]
    path.write_text("\n".join(lines) + "\n")


def test_transfer_points_known_curve(tmp_path):
    log = tmp_path / "run.log"
    write_transfer(log, range(-60, 61))
    codes, ratios = datasheet_plots.transfer_points(log)
    assert codes[0] == -60 and codes[-1] == 60
    assert ratios[60] == pytest.approx(0.5)
    assert ratios[70] == pytest.approx(1 / (1 + math.exp(-1)), rel=1e-5)
    assert ratios[50] < ratios[70]


def test_transfer_points_missing_code_fails(tmp_path):
    log = tmp_path / "run.log"
    write_transfer(log, [code for code in range(-60, 61) if code != 7])
    with pytest.raises(ValueError):
        datasheet_plots.transfer_points(log)


def test_transfer_points_garbled_line_fails(tmp_path):
    log = tmp_path / "run.log"
    write_transfer(log, range(-60, 61))
    log.write_text(log.read_text().replace("transfer_point 3 ", "transfer_point 3 x"))
    with pytest.raises(ValueError):
        datasheet_plots.transfer_points(log)


def test_missing_log_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        datasheet_plots.transfer_points(tmp_path / "absent.log")


def test_wake_points_order(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("wake_point 0 1.2 0 0\nwake_point 5E-08 0 0 0.1\n")
    assert datasheet_plots.wake_points(log)[1] == [5e-08, 0, 0, 0.1]
    log.write_text("wake_point 5E-08 0 0 0.1\nwake_point 0 1.2 0 0\n")
    with pytest.raises(ValueError):
        datasheet_plots.wake_points(log)


def test_wake_points_none_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("ready_clocks = 128\n")
    with pytest.raises(ValueError):
        datasheet_plots.wake_points(log)


def test_spread_needs_its_column(tmp_path):
    table = tmp_path / "spread.csv"
    table.write_text("instance,max_error_pct\n0,4.5\n1,5.25\n")
    assert datasheet_plots.read_spread(table) == [4.5, 5.25]
    table.write_text("instance,error\n0,4.5\n")
    with pytest.raises(ValueError):
        datasheet_plots.read_spread(table)


def test_values_by_row_and_corner(tmp_path):
    table = tmp_path / "values.csv"
    table.write_text("row,where,value,unit,netlist\nwake_settle,typ code=60,0.4,%,schematic\nwake_settle,typ code=0,0.1,%,schematic\n"
                     "transfer_error,typ,4.39,% of AVDD,schematic\n")
    values = datasheet_plots.read_values(table)
    assert values[("wake_settle", "typ")] == [0.4, 0.1]
    assert values[("transfer_error", "typ")] == [4.39]
    table.write_text("name,value\nwake_settle,0.4\n")
    with pytest.raises(ValueError):
        datasheet_plots.read_values(table)
