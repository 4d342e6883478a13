"""The SPICE decode of benches/code_steps.spice against a Python decode of the same codes.

ngspice runs small decks around the file, with one code as the static benches set it, with a
code changed by alterparam and reset as the centre walk does, and with codes stepped in windows as
the transfer, synapse and step benches do. Every input level must match the Python decode.
"""

import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FILE = ROOT / "benches" / "code_steps.spice"

# the ends, both sides of each 15- and 30-unit boundary, zero and a few odd codes
CODES = [-60, -59, -46, -45, -44, -37, -31, -30, -29, -16, -15, -14, -1, 0, 1, 7, 14, 15, 16, 23, 29, 30, 31, 45, 59, 60]
STATIC = ".func codea(k) {max(-30, min(30, code))}\n.func codeb(k) {code - codea(k)}\n"


def synapse_levels(a, b):
    """Logic level (0 or 1) of each input, by node name, for pair codes a and b."""
    magnitudes = [min(15, abs(a)), max(0, abs(a) - 15), min(15, abs(b)), max(0, abs(b) - 15)]
    negative = [a < 0, a < 0, b < 0, b < 0]
    levels = {}
    for index, magnitude in enumerate(magnitudes):
        levels[f"X{index}"] = int(magnitude > 0)
        levels[f"W{index}_4"] = int(negative[index])
        for bit in range(4):
            levels[f"W{index}_{bit}"] = (magnitude >> bit) & 1
    return levels


NAMES = list(synapse_levels(0, 0))


def split(code):
    a = max(-30, min(30, code))
    return a, code - a


def run(deck, tmp_path):
    """Lines 'tag NAME level' printed by the deck's control block."""
    path = tmp_path / "decode.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=120, cwd=tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    found = {}
    for line in done.stdout.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] in NAMES:
            found.setdefault(words[0], {})[words[1]] = float(words[2])
    for tag, levels in found.items():
        assert sorted(levels) == sorted(NAMES), (tag, done.stdout[-2000:])
        # 1 kOhm into the 1 GOhm loads reads 1 ppm low
        assert all(abs(value - round(value)) < 1e-3 for value in levels.values()), levels
        found[tag] = {name: round(value) for name, value in levels.items()}
    return found


def deck(params, functions, control, text=None):
    include = f".include {FILE}" if text is None else text
    loads = "\n".join(f"RL{name} {name} 0 1g" for name in NAMES)
    return f"* decode of code_steps.spice\n{params}\n{functions}{include}\n{loads}\n.control\n{control}\n.endc\n.end\n"


def echo(tag, at=None):
    value = "v({name})" if at is None else "v({name})[{at}]"
    return "\n".join(f"let level = {value.format(name=name, at=at)}\necho \"{tag} {name} $&level\"" for name in NAMES)


@pytest.mark.parametrize("code", CODES)
def test_one_code_matches(code, tmp_path):
    found = run(deck(f".param vdd=1\n.param hold=1\n.param code={code}", STATIC, "op\n" + echo("op")), tmp_path)
    assert found["op"] == synapse_levels(*split(code))


def test_alterparam_and_reset_change_the_code(tmp_path):
    control = "op\n" + echo("first") + "\nalterparam code=-23\nreset\nop\n" + echo("second")
    found = run(deck(".param vdd=1\n.param hold=1\n.param code=37", STATIC, control), tmp_path)
    assert found["first"] == synapse_levels(*split(37))
    assert found["second"] == synapse_levels(*split(-23))


def test_windows_step_the_codes(tmp_path):
    # net codes of the step bench, then two opposite splits as in the synapse bench
    windows = [(0, 0), (-30, -30), (0, 0), (30, 30), (0, 0), (-25, 25), (10, -10)]
    functions = "".join([
        ".func codea(k) {" + " : ".join(f"k < {k + 0.5} ? {a}" for k, (a, _) in enumerate(windows)) + " : 0}\n",
        ".func codeb(k) {" + " : ".join(f"k < {k + 0.5} ? {b}" for k, (_, b) in enumerate(windows)) + " : 0}\n",
    ])
    # 100 ns windows on a 1 ns grid: read 2 ns after each edge and 1 ns before the next one
    control = "tran 1n 700n 0 1n\nlinearize " + " ".join(f"v({name})" for name in NAMES) + "\n"
    control += "\n".join(echo(f"after{k}", k * 100 + 2) + "\n" + echo(f"before{k}", k * 100 + 99) for k in range(len(windows)))
    found = run(deck(".param vdd=1\n.param hold=100n", functions, control), tmp_path)
    for k, (a, b) in enumerate(windows):
        assert found[f"after{k}"] == synapse_levels(a, b), k
        assert found[f"before{k}"] == synapse_levels(a, b), k


def test_a_wrong_decode_is_caught(tmp_path):
    # a synapse 1 that reads bit 3 as bit 2 must not pass the comparison above
    text = FILE.read_text()
    wrong = text.replace(".func in_w1_3(k) {vdd * code_bit(high(codea(k)), 8)}", ".func in_w1_3(k) {vdd * code_bit(high(codea(k)), 4)}")
    assert wrong != text
    found = run(deck(".param vdd=1\n.param hold=1\n.param code=23", STATIC, "op\n" + echo("op"), wrong), tmp_path)
    assert found["op"] != synapse_levels(*split(23))


def test_an_undefined_code_fails(tmp_path):
    path = tmp_path / "decode.sp"
    path.write_text(deck(".param vdd=1\n.param hold=1", "", "op\n" + echo("op")))
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=60, cwd=tmp_path)
    assert done.returncode != 0 or "op X0" not in done.stdout


def bench_functions(bench):
    """The .func lines by which a bench gives the codes of each window."""
    lines = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
    functions = [line for line in lines if line.startswith(".func ")]
    assert any(line.startswith(".func codea(k)") for line in functions), bench
    return "\n".join(functions) + "\n"


@pytest.mark.parametrize("bench, windows", [
    ("transfer", {k: split(k - 60) for k in (0, 14, 15, 16, 29, 30, 31, 45, 59, 60, 61, 75, 90, 105, 119, 120)}),
    ("synapse", {**{k: split(k - 60) for k in (0, 31, 60, 89, 120)}, **{k: (5 * k - 635, 635 - 5 * k) for k in range(121, 134)}}),
    ("step", {0: (0, 0), 1: (-30, -30), 2: (0, 0), 3: (30, 30), 4: (0, 0)}),
    ("power", {0: (30, 30), 1: (-30, -30)}),
])
def test_bench_windows_hold_their_codes(bench, windows, tmp_path):
    # each window read in its middle, on windows of 100 ns
    last = max(windows) + 1
    control = f"tran 10n {last * 100}n 0 10n\nlinearize " + " ".join(f"v({name})" for name in NAMES) + "\n"
    control += "\n".join(echo(f"window{k}", k * 10 + 5) for k in windows)
    found = run(deck(".param vdd=1\n.param hold=100n", bench_functions(bench), control), tmp_path)
    for k, pair in windows.items():
        assert found[f"window{k}"] == synapse_levels(*pair), (bench, k)
