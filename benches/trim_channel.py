#!/usr/bin/env python3
"""Channel transfer at each corner's best trim code."""

import argparse
import csv
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = "signoff/anisig.toml"
CODE_ROW = "trim_code"
ERROR_ROWS = ("transfer_error", "transfer_error_corners")
CODES = range(8)


class ChannelError(RuntimeError):
    pass


def read_rows(path):
    """(row, corner, value) of each line of a signoff values.csv."""
    path = Path(path)
    if not path.is_file():
        raise ChannelError(f"{path} is missing")
    with open(path, newline="") as handle:
        lines = list(csv.DictReader(handle))
    if lines and not {"row", "where", "value"} <= set(lines[0]):
        raise ChannelError(f"{path}: no row, where and value columns")
    return [(line["row"], (line["where"] or "").split(" ")[0], line["value"]) for line in lines]


def only_value(path, names, corner):
    # signoff sim lists every row at the corner that it runs, so rows of one figure repeat it
    values = sorted({value for row, where, value in read_rows(path) if row in names and where == corner})
    if len(values) != 1:
        raise ChannelError(f"{path}: {len(values)} values of {' or '.join(names)} at {corner}")
    try:
        return float(values[0])
    except ValueError:
        raise ChannelError(f"{path}: {values[0]!r} at {corner} is not a number") from None


def best_codes(path, corners):
    """Best trim code of each corner from the trim run's values.csv."""
    codes = {}
    for corner in corners:
        code = only_value(path, (CODE_ROW,), corner)
        if not (code.is_integer() and int(code) in CODES):
            raise ChannelError(f"{path}: best code {code} at {corner} is not a trim code")
        codes[corner] = int(code)
    return codes


def run_transfer(corner, code, out):
    folder = out / corner
    command = ["signoff", "sim", CONFIG, "transfer", "--corner", corner, "--at", f"trim={code}",
               "--out", str(folder), "-j", "1"]
    print(f"trim_channel: {corner} at code {code}: {' '.join(command)}", flush=True)
    with open(out / f"{corner}.log", "w") as handle:
        status = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT).returncode
    print(f"trim_channel: {corner} done, exit {status}", flush=True)
    return status


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="values.csv of the trim run")
    parser.add_argument("--corners", default="typ,slow,fast")
    parser.add_argument("--out", default="build/trim_channel")
    parser.add_argument("--jobs", type=int, default=3)
    args = parser.parse_args()
    corners = args.corners.split(",")
    out = Path(args.out)

    # read the codes before any run starts
    codes = best_codes(args.values, corners)
    out.mkdir(parents=True, exist_ok=True)

    # run the transfer bench at each corner
    with ThreadPoolExecutor(max(args.jobs, 1)) as pool:
        statuses = list(pool.map(lambda corner: run_transfer(corner, codes[corner], out), corners))

    # tabulate
    failed = []
    print(f"{'corner':8} {'code':>4} {'max_error_pct':>14}")
    for corner, status in zip(corners, statuses):
        try:
            error = f"{only_value(out / corner / 'spec' / 'values.csv', ERROR_ROWS, corner):.4g}"
        except ChannelError as problem:
            error = "not measured"
            failed.append(str(problem))
        if status != 0:
            failed.append(f"{corner}: signoff sim exit {status}, see {out / corner}.log")
        print(f"{corner:8} {codes[corner]:>4} {error:>14}")
    for problem in failed:
        print(f"trim_channel: {problem}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ChannelError, OSError) as error:
        print(f"trim_channel: {error}", file=sys.stderr)
        sys.exit(1)
