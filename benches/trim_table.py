#!/usr/bin/env python3
"""Trim code for each process corner and the error it leaves over supply and temperature."""

import argparse
import re
import sys
from pathlib import Path

NOMINAL = ("27.0", "1.2")
TEMPS = ("-40.0", "27.0", "85.0")
SUPPLIES = ("1.08", "1.2", "1.32")
CODES = range(8)


class TableError(RuntimeError):
    pass


def read_figures(path):
    """Figures that the trim bench printed as 'name = number' in one run's command.log."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path} is missing")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise TableError(f"{path}: {line.strip()!r} is not a number") from None
    return figures


def figure(figures, name, path):
    if name not in figures:
        raise TableError(f"{path}: no {name}")
    return figures[name]


def run_log(runs, corner, temp, vdd):
    return Path(runs) / f"{corner}_temp_{temp}_vdd_{vdd}" / "command.log"


def corner_row(runs, corner):
    """Best code at 27 C and 1.2 V, and that code's error at every supply and temperature."""
    path = run_log(runs, corner, *NOMINAL)
    code = figure(read_figures(path), "best_code", path)
    if not (code.is_integer() and int(code) in CODES):
        raise TableError(f"{path}: best_code {code} is not a trim code")
    code = int(code)

    # the chosen code and the untrimmed one at each point
    errors, untrimmed = {}, {}
    for temp in TEMPS:
        for vdd in SUPPLIES:
            path = run_log(runs, corner, temp, vdd)
            figures = read_figures(path)
            errors[(temp, vdd)] = figure(figures, f"error_pct_code{code}", path)
            untrimmed[(temp, vdd)] = figure(figures, "error_pct_code3", path)
    worst = max(errors, key=errors.get)
    return {"corner": corner, "code": code, "nominal": errors[NOMINAL], "worst": errors[worst],
            "worst_at": worst, "untrimmed_worst": max(untrimmed.values())}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="folder of the trim runs (spec/trim of a signoff sim)")
    parser.add_argument("--corners", default="typ,ss_wcs,ff_bcs")
    args = parser.parse_args()

    rows = []
    for corner in args.corners.split(","):
        print(f"trim_table: reading {corner}", file=sys.stderr, flush=True)
        rows.append(corner_row(args.runs, corner))

    print(f"{'corner':8} {'code':>4} {'27 C 1.2 V':>11} {'worst':>7}  {'worst at':16} {'code 3 worst':>12}")
    for row in rows:
        temp, vdd = row["worst_at"]
        where = f"{float(temp):g} C {vdd} V"
        print(f"{row['corner']:8} {row['code']:>4} {row['nominal']:>10.2f}% {row['worst']:>6.2f}%  "
              f"{where:16} {row['untrimmed_worst']:>11.2f}%")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (TableError, OSError) as error:
        print(f"trim_table: {error}", file=sys.stderr)
        sys.exit(1)
