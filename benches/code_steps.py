#!/usr/bin/env python3
"""Write benches/code_steps.spice: the synapse inputs of every bench, one code a window.

The deck that includes the file sets .param vdd and hold, and defines .func codea(k) and
codeb(k), the signed codes of synapse pairs 0-1 and 2-3 in window k (k from 0). Window k lasts
hold from k * hold, and every input that changes moves in one 1 ns edge at the window's start.
Each pair takes up to 30 units, up to 15 a synapse and one sign a pair. A deck with one code sets
hold beyond its run and codes that ignore k; alterparam and reset change such a code between
operating points.

    python3 benches/code_steps.py [--windows 134] [-o benches/code_steps.spice]
"""

import argparse
from pathlib import Path

EDGE = "1n"
PAIRS = {0: ("codea", "low"), 1: ("codea", "high"), 2: ("codeb", "low"), 3: ("codeb", "high")}

HELPERS = """\
.func low(c) {min(15, abs(c))}
.func high(c) {min(15, max(0, abs(c) - 15))}
.func code_bit(m, d) {floor((m + 0.25) / d) - 2 * floor((m + 0.25) / (2 * d))}
.func active(m) {m > 0.5 ? 1 : 0}
.func negative(c) {c < -0.5 ? 1 : 0}"""


def input_levels():
    """(input name, SPICE expression of its level in window k) for the 24 synapse inputs."""
    inputs = []
    for index, (pair, half) in PAIRS.items():
        magnitude = f"{half}({pair}(k))"
        inputs.append((f"X{index}", f"vdd * active({magnitude})"))
        inputs.append((f"W{index}_4", f"vdd * negative({pair}(k))"))
        for bit in (3, 2, 1, 0):
            inputs.append((f"W{index}_{bit}", f"vdd * code_bit({magnitude}, {2 ** bit})"))
    return inputs


def pwl_points(function, windows):
    """PWL corners of one input: its window-0 level, then an edge at each window's start."""
    points = [f"0 {{{function}(0)}}"]
    for k in range(1, windows):
        start = "hold" if k == 1 else f"{k} * hold"
        points.append(f"{{{start}}} {{{function}({k - 1})}} {{{start} + {EDGE}}} {{{function}({k})}}")
    return " ".join(points)


def deck(windows):
    if windows < 1:
        raise ValueError(f"{windows!r} windows: at least one is needed")
    lines = [
        "* synapse inputs, one code a window",
        f"* Written by benches/code_steps.py (--windows {windows}); do not edit by hand.",
        "* The deck sets .param vdd and hold and defines .func codea(k) and codeb(k), the codes of",
        "* synapse pairs 0-1 and 2-3 in window k. Each input is a CMOS level of vdd through 1 kOhm.",
        HELPERS,
    ]
    for name, level in input_levels():
        lines.append(f".func in_{name.lower()}(k) {{{level}}}")
    for name, _ in input_levels():
        lines.append(f"V{name} D{name} 0 pwl({pwl_points(f'in_{name.lower()}', windows)})")
        lines.append(f"R{name} D{name} {name} 1k")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--windows", type=int, default=134)
    parser.add_argument("-o", "--output", default=str(Path(__file__).with_name("code_steps.spice")))
    args = parser.parse_args(argv)
    text = deck(args.windows)
    Path(args.output).write_text(text)
    print(f"code_steps: {args.windows} windows, 24 inputs, written to {args.output}")


if __name__ == "__main__":
    main()
