"""Tests of the trim code table."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("trim_table", ROOT / "benches" / "trim_table.py")
trim_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim_table)


def write_runs(folder, corner, best, errors, skip=None, garble=None):
    """Trim logs at every point: code k's error is errors[k] plus 0.1 % a degree below 27 C."""
    for temp in trim_table.TEMPS:
        for vdd in trim_table.SUPPLIES:
            if (temp, vdd) == skip:
                continue
            run = folder / f"{corner}_temp_{temp}_vdd_{vdd}"
            run.mkdir(parents=True)
            cold = max(0.0, 27.0 - float(temp)) * 0.1
            lines = [f"best_code = {best}"]
            lines += [f"error_pct_code{code} = {error + cold:.4f}" for code, error in errors.items()]
            if (temp, vdd) == garble:
                lines[1] = "error_pct_code0 = 1.2.3"
            (run / "command.log").write_text("\n".join(lines) + "\n")


ERRORS = {code: 10.0 - code for code in range(8)}


def test_best_code_and_its_worst_error(tmp_path):
    write_runs(tmp_path, "ss_wcs", 6, ERRORS)
    row = trim_table.corner_row(tmp_path, "ss_wcs")
    assert row["code"] == 6
    assert row["nominal"] == pytest.approx(4.0)
    assert row["worst"] == pytest.approx(4.0 + 6.7)
    assert row["worst_at"][0] == "-40.0"
    assert row["untrimmed_worst"] == pytest.approx(7.0 + 6.7)


def test_code_is_read_not_searched(tmp_path):
    write_runs(tmp_path, "typ", 1, ERRORS)
    assert trim_table.corner_row(tmp_path, "typ")["nominal"] == pytest.approx(9.0)


def test_missing_point_fails(tmp_path):
    write_runs(tmp_path, "typ", 3, ERRORS, skip=("85.0", "1.32"))
    with pytest.raises(trim_table.TableError):
        trim_table.corner_row(tmp_path, "typ")


def test_garbled_figure_fails(tmp_path):
    write_runs(tmp_path, "typ", 3, ERRORS, garble=("27.0", "1.08"))
    with pytest.raises(trim_table.TableError):
        trim_table.corner_row(tmp_path, "typ")


def test_code_out_of_range_fails(tmp_path):
    write_runs(tmp_path, "typ", 9, ERRORS)
    with pytest.raises(trim_table.TableError):
        trim_table.corner_row(tmp_path, "typ")


def test_missing_code_error_fails(tmp_path):
    write_runs(tmp_path, "typ", 5, {code: error for code, error in ERRORS.items() if code != 5})
    with pytest.raises(trim_table.TableError):
        trim_table.corner_row(tmp_path, "typ")
