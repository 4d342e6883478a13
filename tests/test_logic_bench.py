"""Tests of the logic bench's measurements."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402

PERIOD = 62.5e-9


def clock(edges, step=0.25e-9, vdd=1.2):
    """Samples of a clock whose rising edges cross vdd/2 at k * PERIOD, k = 1 .. edges, 1 ns ramps."""
    time, values = [], []
    t = 0.0
    while t <= (edges + 0.75) * PERIOD:
        phase = t % PERIOD
        if phase < 0.5e-9:
            level = vdd * (phase + 0.5e-9) / 1e-9
        elif phase < PERIOD / 2 - 0.5e-9:
            level = vdd
        elif phase < PERIOD / 2 + 0.5e-9:
            level = vdd * (PERIOD / 2 + 0.5e-9 - phase) / 1e-9
        elif phase < PERIOD - 0.5e-9:
            level = 0.0
        else:
            level = vdd * (phase - PERIOD + 0.5e-9) / 1e-9
        time.append(t)
        values.append(0.0 if t < 0.5 * PERIOD else level)
        t += step
    return time, values


def test_rising_crossings_of_a_clock():
    time, values = clock(10)
    rises = logic.crossings(time, values, 0.6, rising=True)
    assert len(rises) == 10
    assert rises == pytest.approx([k * PERIOD for k in range(1, 11)], abs=1e-12)


def test_falling_crossings_are_not_the_rising_ones():
    time, values = clock(10)
    falls = logic.crossings(time, values, 0.6, rising=False)
    assert falls == pytest.approx([k * PERIOD + PERIOD / 2 for k in range(1, 11)], abs=1e-12)


def test_crossings_need_equal_lengths():
    with pytest.raises(logic.BenchError):
        logic.crossings([0.0, 1.0, 2.0], [0.0, 1.0], 0.5, rising=True)


def test_event_after_edge_128_is_edge_128():
    edges = [k * PERIOD for k in range(1, 200)]
    start = 0.75 * PERIOD
    assert logic.edge_counts(edges, start, 128 * PERIOD + 1.5e-9) == {128}


def test_event_before_edge_128_is_edge_127():
    edges = [k * PERIOD for k in range(1, 200)]
    start = 0.75 * PERIOD
    assert logic.edge_counts(edges, start, 128 * PERIOD - 1e-12) == {127}


def test_start_just_after_an_edge_does_not_count_it():
    edges = [k * PERIOD for k in range(1, 200)]
    start = PERIOD + 3.9e-9
    assert logic.edge_counts(edges, start, 129 * PERIOD + 1e-9) == {128}


def test_start_on_an_edge_accepts_both_counts():
    edges = [k * PERIOD for k in range(1, 200)]
    for start in (PERIOD, PERIOD - 0.4e-9, PERIOD + 0.4e-9):
        assert logic.edge_counts(edges, start, 129 * PERIOD + 1e-9) == {128, 129}


def test_event_before_start_fails():
    with pytest.raises(logic.BenchError):
        logic.edge_counts([PERIOD, 2 * PERIOD], 2 * PERIOD, PERIOD)


def test_value_at_interpolates_and_refuses_outside():
    time = [0.0, 1e-9, 2e-9]
    values = [0.0, 1.0, 3.0]
    assert logic.value_at(time, values, 1.5e-9) == pytest.approx(2.0)
    with pytest.raises(logic.BenchError):
        logic.value_at(time, values, 3e-9)


def test_settle_error_in_percent_of_final():
    assert logic.settle_error_pct(0.594, 0.6) == pytest.approx(1.0)
    assert logic.settle_error_pct(1.212, 1.2) == pytest.approx(1.0)
    assert logic.settle_error_pct(0.3, 0.6) == pytest.approx(50.0)
    with pytest.raises(logic.BenchError):
        logic.settle_error_pct(0.1, 0.0)


def test_stuck_level_is_found_and_an_edge_is_not():
    time = [k * 0.25e-9 for k in range(80)]
    edge = [min(1.2, max(0.0, 1.2 * (t - 2e-9) / 1e-9)) for t in time]
    assert logic.stuck_spans(time, edge, 0.12, 1.08, 3e-9) == []
    stuck = [0.6 if 5e-9 <= t < 10e-9 else 0.0 for t in time]
    spans = logic.stuck_spans(time, stuck, 0.12, 1.08, 3e-9)
    assert len(spans) == 1
    assert spans[0][0] == pytest.approx(5e-9)
    assert spans[0][1] == pytest.approx(5e-9)


def test_empty_window_fails():
    with pytest.raises(logic.BenchError):
        logic.window([0.0, 1e-9], [0.0, 0.0], 2e-9, 3e-9)


def write(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


def test_read_table(tmp_path):
    header = " ".join(logic.COLUMNS)
    rows = [" ".join(["0"] * len(logic.COLUMNS)), " ".join(["1e-9"] + ["1.2"] * (len(logic.COLUMNS) - 1))]
    table = logic.read_table(write(tmp_path / "run.dat", [header] + rows))
    assert table["time"] == [0.0, 1e-9]
    assert table["v(vout)"] == [0.0, 1.2]


def test_missing_table_fails(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.read_table(tmp_path / "absent.dat")


def test_garbled_tables_fail(tmp_path):
    header = " ".join(logic.COLUMNS)
    good = " ".join(["0"] * len(logic.COLUMNS))
    cases = {
        "empty": [""],
        "wrong_header": [header.replace("v(vout)", "v(sum)"), good, good],
        "short_row": [header, good, "1e-9 1.2"],
        "text": [header, good, good.replace("0", "nan?", 1)],
        "one_sample": [header, good],
        "backwards": [header, good.replace("0", "1e-9", 1), good],
    }
    for name, lines in cases.items():
        with pytest.raises(logic.BenchError):
            logic.read_table(write(tmp_path / f"{name}.dat", lines))


def test_figure_needs_exactly_one_line():
    assert logic.figure("a\nunknown_outputs = 3\n", "unknown_outputs") == 3
    with pytest.raises(logic.BenchError):
        logic.figure("unknown_outputs = x\n", "unknown_outputs")
    with pytest.raises(logic.BenchError):
        logic.figure("unknown_outputs = 1\nunknown_outputs = 2\n", "unknown_outputs")


def test_check_run_counts_a_ready_at_127(tmp_path):
    """A synthetic run in which READY rises one clock early fails on READY alone."""
    run = logic.Run("synthetic", 0, 0.75 * PERIOD)
    step = 0.5e-9
    count = int(run.stop / step) + 2
    time = [k * step for k in range(count)]
    clk_time, clk = clock(int(run.stop / PERIOD) + 2, step=step)
    clk = clk[:count]
    pd_fall = run.pd_fall

    def ramp(t, at, rising):
        fraction = min(1.0, max(0.0, (t - at) / 1e-9 + 0.5))
        return 1.2 * (fraction if rising else 1 - fraction)

    clamp_at = 64 * PERIOD + 16 * PERIOD + 1e-9
    ready_at = 127 * PERIOD + 16 * PERIOD + 1e-9
    table = {
        "time": time,
        "v(clk)": clk,
        "v(pd)": [ramp(t, pd_fall, False) for t in time],
        "v(rst_n)": [1.2] * count,
        "v(clamp)": [ramp(t, clamp_at, False) for t in time],
        "v(ready)": [ramp(t, ready_at, True) for t in time],
        "v(clampl)": [ramp(t, clamp_at, False) for t in time],
        "v(readyl)": [ramp(t, ready_at, True) for t in time],
        "v(vout)": [0.0 if t < clamp_at else 0.6 for t in time],
    }
    failures, _ = logic.check_run(run, table)
    assert failures == [
        "READY rises at CLK edge 127, expected 128",
        "READYL rises at CLK edge 127, expected 128",
    ]


def test_deck_names_the_image_from_the_run_folder():
    # ngspice lowers the case of sim_args, so an absolute path with capitals can't be opened
    run = logic.runs()[0]
    text = logic.deck(run, Path("/tmp/Run.Folder/anisig_logic.vvp"), logic.MODEL)
    assert 'sim_args=["./anisig_logic.vvp"]' in text
    assert "Run.Folder" not in text
