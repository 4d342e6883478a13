"""Tests of the slope trim search."""

import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))
import fit  # noqa: E402


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


trim = load("trim")
trim_channel = load("trim_channel")

ISUM = np.linspace(-6e-6, 6e-6, 121)
AVDD = 1.2
ERRORS = {0: 9.1, 1: 7.4, 2: 6.0, 3: 4.9, 4: 4.2, 5: 3.8, 6: 4.4, 7: 5.3}
FAILURES = (trim.BenchError, fit.SweepError)
VALUES = CASES / "trim_values.csv"


def part(gain, centre_step=10e-9):
    """Sweeps of a logistic part whose slope is gain times the ideal at code 3.

    Codes 0 to 7 scale R, and with it the slope, by 0.76 to 1.32, and the centre moves by
    centre_step a code from code 3.
    """
    sweeps = {}
    for code in trim.CODES:
        scale = gain * (0.76 + 0.08 * code)
        centre = centre_step * (code - 3)
        sweeps[code] = (ISUM, fit.logistic((ISUM - centre) * scale) * AVDD, np.full(ISUM.size, AVDD))
    return sweeps


def write_wrdata(path, isum, vout, avdd):
    np.savetxt(path, np.column_stack([isum, vout, isum, avdd]))


# best code and its tie rule
@pytest.mark.parametrize("order", [1, -1])
def test_best_code_is_the_smallest_error(order):
    errors = dict(list(ERRORS.items())[::order])
    assert trim.best_code(errors) == 5


@pytest.mark.parametrize("errors, best", [
    ({1: 4.0, 4: 4.0}, 4),
    ({2: 4.0, 4: 4.0}, 2),
    ({0: 4.0, 7: 4.0, 5: 4.0}, 5),
    ({2: 4.0, 6: 3.9}, 6),
    ({3: 4.0, 2: 4.0, 4: 4.0}, 3),
])
@pytest.mark.parametrize("order", [1, -1])
def test_equal_errors_go_nearer_code_3_then_lower(errors, best, order):
    assert trim.best_code(dict(list(errors.items())[::order])) == best


@pytest.mark.parametrize("errors", [{}, {8: 1.0}, {-1: 1.0}, {2: float("nan")}, {2: -1.0},
                                    {2: float("inf")}])
def test_best_code_refuses_bad_candidates(errors):
    with pytest.raises(trim.BenchError):
        trim.best_code(errors)


# sweep files
def test_sweep_file_round_trip(tmp_path):
    path = tmp_path / "trim_sweep_3.txt"
    write_wrdata(path, *part(1.0)[3])
    isum, vout, avdd = trim.read_sweep(path)
    assert isum == pytest.approx(ISUM, abs=1e-15)
    assert vout == pytest.approx(part(1.0)[3][1], rel=1e-12)
    assert avdd == pytest.approx(AVDD)


@pytest.mark.parametrize("case", ["missing", "short", "nan", "axis", "columns", "text"])
def test_bad_sweep_file_fails(tmp_path, case):
    path = tmp_path / "trim_sweep_3.txt"
    isum, vout, avdd = (column.copy() for column in part(1.0)[3])
    if case == "short":
        isum, vout, avdd = isum[:-1], vout[:-1], avdd[:-1]
    elif case == "nan":
        vout[60] = np.nan
    elif case == "axis":
        isum = isum * 10
    if case == "columns":
        np.savetxt(path, np.column_stack([isum, vout, avdd]))
    elif case == "text":
        write_wrdata(path, isum, vout, avdd)
        lines = path.read_text().splitlines()
        lines[30] = lines[30].replace("e", "ee", 1)
        path.write_text("\n".join(lines) + "\n")
    elif case != "missing":
        write_wrdata(path, isum, vout, avdd)
    with pytest.raises(FAILURES):
        trim.read_sweep(path)


# search on parts with a known slope error
@pytest.mark.parametrize("gain, best", [(1 / 1.16, 5), (1 / 0.84, 1), (1.0, 3)])
def test_search_finds_the_code_of_the_slope_error(gain, best):
    result = trim.figures(part(gain))
    assert result["best_code"] == best

    # The part at its best code is the logistic shifted by 10 nA a code, so its error is the
    # logistic's slope of 1/4 per uA times the shift.
    shift_ua = 0.01 * abs(best - 3)
    assert result["best_error_pct"] == pytest.approx(25 * shift_ua, abs=0.01)
    assert result["code3_error_pct"] == result["error_pct_code3"]
    errors = [result[f"error_pct_code{code}"] for code in trim.CODES]
    assert errors[best] == min(errors)
    assert all(errors[code] > errors[code + 1] for code in range(best))
    assert all(errors[code] < errors[code + 1] for code in range(best, 7))


def test_search_measures_the_centres():
    result = trim.figures(part(1 / 1.16))
    for code in trim.CODES:
        assert result[f"centre_na_code{code}"] == pytest.approx(10 * (code - 3), abs=0.05)
    assert result["centre_trim_na"] == pytest.approx(40, abs=0.1)
    assert result["slope_per_ua_code5"] == pytest.approx(0.25, rel=0.01)


def test_slope_error_of_16_percent_is_seen():
    result = trim.figures(part(1 / 1.16, centre_step=0))
    assert result["best_error_pct"] < 0.01
    assert result["error_pct_code3"] > 1


def test_trim_that_changes_nothing_fails():
    same = {code: part(1.0)[3] for code in trim.CODES}
    with pytest.raises(trim.BenchError):
        trim.figures(same)


def test_missing_code_fails():
    sweeps = part(1.0)
    del sweeps[6]
    with pytest.raises(trim.BenchError):
        trim.figures(sweeps)


# best codes for the channel runs
def test_channel_reads_each_corner_code():
    assert trim_channel.best_codes(VALUES, ["typ", "slow"]) == {"typ": 4, "slow": 0}


def test_channel_fails_on_a_missing_corner():
    with pytest.raises(trim_channel.ChannelError):
        trim_channel.best_codes(VALUES, ["typ", "slow", "fast"])


@pytest.mark.parametrize("value", ["4.5", "8.0", "-1.0", "nan", "four", ""])
def test_channel_fails_on_a_code_out_of_range(tmp_path, value):
    path = tmp_path / "values.csv"
    path.write_text(VALUES.read_text().replace("trim_code,typ,4.0,", f"trim_code,typ,{value},"))
    with pytest.raises(trim_channel.ChannelError):
        trim_channel.best_codes(path, ["typ"])


def test_channel_fails_without_a_values_file(tmp_path):
    with pytest.raises(trim_channel.ChannelError):
        trim_channel.best_codes(tmp_path / "values.csv", ["typ"])


def test_channel_reads_an_error_at_a_trim_point(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "transfer_error_corners,slow trim=0.0,3.41,% of AVDD,extracted\n"
                    "monotonic,slow trim=0.0,0.27,mV,extracted\n")
    assert trim_channel.only_value(path, trim_channel.ERROR_ROWS, "slow") == pytest.approx(3.41)
    with pytest.raises(trim_channel.ChannelError):
        trim_channel.only_value(path, trim_channel.ERROR_ROWS, "fast")


def test_channel_reads_one_figure_under_both_rows(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "transfer_error,typ trim=4.0,2.507,% of AVDD,extracted\n"
                    "transfer_error_corners,typ trim=4.0,2.507,% of AVDD,extracted\n")
    assert trim_channel.only_value(path, trim_channel.ERROR_ROWS, "typ") == pytest.approx(2.507)


def test_channel_fails_on_two_different_errors(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "transfer_error,typ trim=4.0,2.507,% of AVDD,extracted\n"
                    "transfer_error_corners,typ trim=4.0,3.1,% of AVDD,extracted\n")
    with pytest.raises(trim_channel.ChannelError):
        trim_channel.only_value(path, trim_channel.ERROR_ROWS, "typ")
