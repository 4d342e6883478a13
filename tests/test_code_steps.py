"""Tests of the writer of benches/code_steps.spice."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import code_steps  # noqa: E402


def test_every_input_has_one_source_and_one_resistor():
    lines = code_steps.deck(134).splitlines()
    sources = [line.split()[0] for line in lines if line.startswith("V")]
    resistors = [line.split()[1:4] for line in lines if line.startswith("R")]
    assert len(sources) == len(set(sources)) == 24
    assert all(ohms == "1k" for _, _, ohms in resistors) and len(resistors) == 24


def test_level_expressions_follow_the_pairs():
    levels = dict(code_steps.input_levels())
    assert levels["X0"] == "vdd * active(low(codea(k)))"
    assert levels["W1_3"] == "vdd * code_bit(high(codea(k)), 8)"
    assert levels["W2_4"] == "vdd * negative(codeb(k))"
    assert levels["W3_0"] == "vdd * code_bit(high(codeb(k)), 1)"


def test_edges_start_at_their_window():
    points = code_steps.pwl_points("in_x0", 3)
    assert points == ("0 {in_x0(0)} {hold} {in_x0(0)} {hold + 1n} {in_x0(1)} "
                      "{2 * hold} {in_x0(1)} {2 * hold + 1n} {in_x0(2)}")
    assert code_steps.pwl_points("in_x0", 1) == "0 {in_x0(0)}"


@pytest.mark.parametrize("windows", [0, -3])
def test_no_window_fails(windows):
    with pytest.raises(ValueError):
        code_steps.deck(windows)


def test_committed_deck_is_current():
    assert (ROOT / "benches" / "code_steps.spice").read_text() == code_steps.deck(134)
