"""Tests of the model fit and its measurements."""

import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))
import fit  # noqa: E402

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
model_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_bench)

ISUM = np.linspace(-6e-6, 6e-6, 121)
AVDD = 1.2
KNOWN = {"centre": 0.4e-6, "slope": 0.3e6, "knee_high": 0.7, "knee_low": 0.35,
         "level_high": 0.96, "level_low": 0.02}


def sweep_of(params):
    return ISUM, fit.transfer(ISUM, params) * AVDD, np.full(ISUM.size, AVDD)


# logistic and crossing
def test_logistic_known_points():
    assert fit.logistic(0.0) == pytest.approx(0.5)
    assert fit.logistic(1e-6) == pytest.approx(0.7310586, abs=1e-7)
    assert fit.logistic(-2e-6) == pytest.approx(0.1192029, abs=1e-7)


@pytest.mark.parametrize("shift", [0.37e-6, -0.37e-6])
def test_crossing_of_a_shifted_logistic(shift):
    frac = fit.logistic(ISUM - shift)
    assert fit.crossing(ISUM, frac) == pytest.approx(shift, abs=1e-9)


def test_crossing_on_a_sample():
    frac = fit.logistic(ISUM - 0.3e-6)
    assert fit.crossing(ISUM, frac) == pytest.approx(0.3e-6, abs=1e-12)


@pytest.mark.parametrize("frac", [np.full(121, 0.2), np.full(121, 0.8),
                                  0.5 + 0.1 * np.sin(ISUM / 1e-6)])
def test_no_single_crossing_fails(frac):
    with pytest.raises(fit.SweepError):
        fit.crossing(ISUM, frac)


# model transfer
def test_transfer_holds_the_centre_and_levels():
    frac = fit.transfer(np.array([0.4e-6, -1e-3, 1e-3]), KNOWN)
    assert frac == pytest.approx([0.5, 0.02, 0.96], abs=1e-9)


def test_transfer_bends_with_equal_slope():
    for knee in (KNOWN["knee_high"], KNOWN["knee_low"]):
        at = KNOWN["centre"] + (knee - 0.5) / KNOWN["slope"]
        step = 1e-12
        left, middle, right = fit.transfer(np.array([at - step, at, at + step]), KNOWN)
        assert (middle - left) / step == pytest.approx(KNOWN["slope"], rel=1e-4)
        assert (right - middle) / step == pytest.approx(KNOWN["slope"], rel=1e-4)


@pytest.mark.parametrize("change", [{"knee_high": 0.4}, {"knee_low": 0.6}, {"level_high": 0.65},
                                    {"level_low": 0.4}, {"slope": -0.3e6}, {"centre": float("nan")}])
def test_transfer_refuses_a_bad_shape(change):
    with pytest.raises(fit.SweepError):
        fit.transfer(ISUM, {**KNOWN, **change})


def test_transfer_refuses_a_missing_parameter():
    params = dict(KNOWN)
    del params["level_low"]
    with pytest.raises(fit.SweepError):
        fit.transfer(ISUM, params)


# fit against known values
def test_fit_recovers_known_parameters():
    params = fit.fit_transfer(*sweep_of(KNOWN))
    assert params["centre"] == pytest.approx(0.4e-6, abs=2e-9)
    assert params["slope"] == pytest.approx(0.3e6, rel=0.02)
    assert params["knee_high"] == pytest.approx(0.7, abs=0.02)
    assert params["knee_low"] == pytest.approx(0.35, abs=0.02)
    assert params["level_high"] == pytest.approx(0.96, abs=0.01)
    assert params["level_low"] == pytest.approx(0.02, abs=0.01)
    assert params["fit_deviation_pct"] < 0.3


def test_fit_keeps_the_sign_and_the_edges():
    mirrored = {**KNOWN, "centre": -0.4e-6, "knee_high": 0.65, "knee_low": 0.3}
    params = fit.fit_transfer(*sweep_of(mirrored))
    assert params["centre"] == pytest.approx(-0.4e-6, abs=2e-9)
    assert params["knee_high"] == pytest.approx(0.65, abs=0.02)
    assert params["knee_low"] == pytest.approx(0.3, abs=0.02)


def test_fit_of_the_logistic_is_symmetric():
    params = fit.fit_transfer(ISUM, fit.logistic(ISUM) * AVDD, np.full(121, AVDD))
    assert params["centre"] == pytest.approx(0.0, abs=1e-9)
    assert params["slope"] == pytest.approx(0.25e6, rel=0.15)
    assert params["knee_high"] - 0.5 == pytest.approx(0.5 - params["knee_low"], abs=0.02)
    assert params["level_high"] - 0.5 == pytest.approx(0.5 - params["level_low"], abs=0.02)
    assert params["fit_deviation_pct"] < 3


def test_fit_places_an_uncrossed_centre_beyond_the_sweep():
    shifted = {**KNOWN, "centre": 8e-6}
    params = fit.fit_transfer(*sweep_of(shifted))
    assert params["centre"] > 6e-6


# worst values
@pytest.mark.parametrize("first, last", [(0.03, 0.05), (0.05, 0.03)])
def test_worst_error_picks_the_larger_end(first, last):
    frac = fit.logistic(ISUM)
    frac[0] += first
    frac[-1] -= last
    error, where = fit.worst_error(ISUM, frac)
    assert error == pytest.approx(0.05, abs=1e-12)
    assert where == (ISUM[-1] if last > first else ISUM[0])


@pytest.mark.parametrize("first, last", [(0.012, 0.024), (0.024, 0.012)])
def test_max_deviation_picks_the_larger_end(first, last):
    transistors = fit.logistic(ISUM) * AVDD
    model = transistors.copy()
    model[0] += first
    model[-1] -= last
    assert fit.max_deviation_pct(model, transistors, AVDD) == pytest.approx(2.0, abs=1e-9)


@pytest.mark.parametrize("first, last", [(-2e-3, -1e-3), (-1e-3, -2e-3)])
def test_min_step_picks_the_larger_fall(first, last):
    values = np.linspace(0, 1, 121)
    values[1] = values[0] + first
    values[-1] = values[-2] + last
    assert fit.min_step(values) == pytest.approx(-2e-3, abs=1e-12)


# bad input
@pytest.mark.parametrize("case", ["nan", "short", "falling", "range", "avdd"])
def test_garbled_sweep_fails(case):
    isum, vout, avdd = sweep_of(KNOWN)
    if case == "nan":
        vout[40] = np.nan
    elif case == "short":
        isum, vout, avdd = isum[:-1], vout[:-1], avdd[:-1]
    elif case == "falling":
        isum = isum.copy()
        isum[[10, 11]] = isum[[11, 10]]
    elif case == "range":
        isum = isum * 2
    else:
        avdd = avdd * 0
    with pytest.raises(fit.SweepError):
        fit.fit_transfer(isum, vout, avdd)


@pytest.mark.parametrize("name", ["model_sweep_no_avdd.csv", "model_sweep_garbled.csv"])
def test_bad_sweep_file_fails(name):
    with pytest.raises(fit.SweepError):
        fit.read_sweep(CASES / name)


def test_sweep_file_round_trip(tmp_path):
    path = tmp_path / "sweep.csv"
    fit.write_sweep(path, *sweep_of(KNOWN))
    isum, vout, avdd = fit.read_sweep(path)
    assert vout == pytest.approx(sweep_of(KNOWN)[1], rel=1e-9)


def test_deviation_of_unequal_lengths_fails():
    with pytest.raises(fit.SweepError):
        fit.max_deviation_pct(np.ones(120), np.ones(121), AVDD)


# settling time of the model bench
@pytest.mark.parametrize("tau", [100e-9, 500e-9])
def test_settling_time_of_one_pole(tau):
    time = np.linspace(0, 4e-6, 4001)
    clamp = np.where(time < 100e-9, 1.2, 0.0)
    vout = np.where(time < 100e-9, 0.0, 0.6 * (1 - np.exp(-(time - 100e-9) / tau)))
    assert model_bench.settling_time(time, vout, clamp, 0.6) == pytest.approx(tau, rel=0.01)


def test_settling_without_a_rise_fails():
    time = np.linspace(0, 4e-6, 101)
    clamp = np.where(time < 100e-9, 1.2, 0.0)
    with pytest.raises(model_bench.BenchError):
        model_bench.settling_time(time, np.zeros(101), clamp, 0.6)


# compiled model against the same equations
def test_compiled_model_follows_the_transfer(tmp_path):
    osdi = ROOT / "build" / "model" / "anisig.osdi"
    assert osdi.is_file(), "run make model first"
    params = {**KNOWN, "tau": 300e-9, "sum_frac": 0.45}
    deck = model_bench.model_deck(params, AVDD)
    (tmp_path / "model_sweep.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "model_sweep.sp"], cwd=tmp_path, check=True,
                   capture_output=True)
    data = np.loadtxt(tmp_path / "model_sweep.txt")
    assert data.shape == (121, 4)
    expected = fit.transfer(data[:, 0], KNOWN) * AVDD
    assert np.max(np.abs(data[:, 1] - expected)) < 1e-6
