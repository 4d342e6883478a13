#!/usr/bin/env python3
"""Write benches/buffer_open.spice: the buffer's output stage with its cascode regulator opened.

The copy of buffer_stage from cells/buffer.spice is named buffer_stage_open and takes two more
ports, GCA and GC. Every MOS drain on GC (the regulator's output and its power-down pull) moves to
GCA, and the output cascode gates stay on GC, so the loop bench can put a probe between them.

    python3 benches/buffer_open.py [-i cells/buffer.spice] [-o benches/buffer_open.spice]
"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


def stage_lines(text):
    """Lines of the buffer_stage subcircuit, continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    inside = False
    body = []
    for line in lines:
        words = line.split()
        if inside and words[:1] == [".subckt"]:
            break
        if words[:2] == [".subckt", "buffer_stage"]:
            inside = True
        if inside:
            body.append(line)
            if words and words[0] == ".ends":
                return body
    raise ValueError("no complete .subckt buffer_stage in the input")


def open_stage(text):
    body = stage_lines(text)
    moved = 0
    gates = 0
    out = []
    for line in body:
        words = line.split()
        if not words:
            pass
        elif words[0] == ".subckt":
            line = " ".join(["buffer_stage_open" if word == "buffer_stage" else word for word in words] + ["GCA", "GC"])
        elif words[0] == ".ends":
            line = ".ends buffer_stage_open"
        elif words[0].upper().startswith("X") and len(words) > 5 and words[5] in MODELS:
            if words[1] == "GC":
                words[1] = "GCA"
                moved += 1
                line = " ".join(words)
            if words[2] == "GC":
                gates += 1
        out.append(line)
    if moved == 0 or gates == 0:
        raise ValueError(f"GC has {moved} drains and {gates} gates in buffer_stage; expected both")
    print(f"buffer_open: {moved} drains moved to GCA, {gates} gates left on GC")
    header = [
        "* buffer output stage with the cascode regulator opened at GC",
        "* Written by benches/buffer_open.py from cells/buffer.spice; do not edit by hand.",
    ]
    return "\n".join(header + out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("-i", "--input", default=str(ROOT / "cells" / "buffer.spice"))
    parser.add_argument("-o", "--output", default=str(Path(__file__).with_name("buffer_open.spice")))
    args = parser.parse_args(argv)
    try:
        text = open_stage(Path(args.input).read_text())
    except (OSError, ValueError) as error:
        sys.exit(f"buffer_open: {error}")
    Path(args.output).write_text(text)


if __name__ == "__main__":
    main()
