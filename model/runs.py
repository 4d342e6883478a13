#!/usr/bin/env python3
"""Model runs over the net codes and the centre spread."""

import argparse
import csv
import importlib.util
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import fit  # noqa: E402

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

CODES = np.arange(-60, 61)
UNIT_A = 100e-9


def load_fit(run_folder):
    """Fitted parameters and AVDD of one model bench run."""
    params = json.loads((run_folder / "fit.json").read_text())
    missing = [name for name in bench.MODEL_PARAMETERS if name not in params]
    if missing:
        raise fit.SweepError(f"{run_folder}/fit.json: missing {', '.join(missing)}")
    isum, vout, avdd = fit.read_sweep(run_folder / "core_sweep.csv")
    return params, float(avdd[0]), (isum, vout, avdd)


def code_errors(frac):
    """Transfer error of each code against f(n/10), as a fraction of AVDD."""
    return frac - fit.logistic(CODES * UNIT_A)


def spread_deck(cards, avdd):
    """One deck with an instance for each card, all driven by one swept control voltage."""
    lines = ["* anisig core model spread", f"VAVDD AVDD 0 dc {avdd}", "VAVSS AVSS 0 dc 0",
             "VCLAMP CLAMP 0 dc 0", "VCODE CODE 0 dc 0", ""]
    saves = []
    for k, card in enumerate(cards):
        values = " ".join(f"{name}={card[name]:.9g}" for name in bench.MODEL_PARAMETERS)

        # draw 100 nA per volt of CODE out of this instance's SUM
        lines.append(f"GSUM{k} SUM{k} AVSS CODE 0 100n")
        lines.append(f"NCORE{k} SUM{k} VOUT{k} CLAMP AVDD AVSS core{k}")
        lines.append(f".model core{k} anisig_core {values}")
        saves.append(f"v(vout{k})")
    lines += ["", ".options reltol=1e-7 vntol=1e-9", ".control", f"pre_osdi {bench.OSDI}",
              "set num_threads=1", "dc VCODE -60 60 1", "set wr_singlescale",
              "wrdata spread.txt " + " ".join(saves), ".endc", ".end", ""]
    return "\n".join(lines)


def run_cards(folder, cards, avdd):
    """VOUT/AVDD of every card at the 121 codes, one row a card."""
    folder.mkdir(parents=True, exist_ok=True)
    bench.run_ngspice(folder, "spread.sp", spread_deck(cards, avdd))
    data = np.loadtxt(folder / "spread.txt", ndmin=2)
    if data.shape != (CODES.size, len(cards) + 1) or not np.all(np.isfinite(data)):
        raise fit.SweepError(f"spread.txt: {data.shape} values, {(CODES.size, len(cards) + 1)} expected")
    if np.max(np.abs(data[:, 0] - CODES)) > 1e-9:
        raise fit.SweepError("spread.txt: the codes differ from -60 to +60")
    return data[:, 1:].T / avdd


def codes(args):
    out = Path(args.out)
    rows, summary = [], []
    for corner in args.corners.split(","):
        print(f"model_codes: {corner}", flush=True)
        params, avdd, (isum, vout, _) = load_fit(Path(args.runs) / corner)
        frac = run_cards(out / corner, [params], avdd)[0]
        error = code_errors(frac)
        steps = np.diff(frac) * avdd * 1e3
        transistor_error = code_errors(vout / avdd)
        worst = int(np.argmax(np.abs(error)))
        summary.append({
            "corner": corner,
            "avdd_v": avdd,
            "max_error_pct": float(np.max(np.abs(error)) * 100),
            "worst_code": int(CODES[worst]),
            "min_step_mv": float(np.min(steps)),
            "transistor_max_error_pct": float(np.max(np.abs(transistor_error)) * 100),
            "max_deviation_pct": fit.max_deviation_pct(frac * avdd, vout, avdd),
        })
        for k, code in enumerate(CODES):
            rows.append({"corner": corner, "code": int(code), "isum_na": float(code * 100),
                         "vout_model_v": float(frac[k] * avdd), "vout_transistors_v": float(vout[k]),
                         "error_model_pct": float(error[k] * 100),
                         "error_transistors_pct": float(transistor_error[k] * 100)})
    write_csv(out / "codes.csv", rows)
    write_csv(out / "summary.csv", summary)
    for line in summary:
        print(" ".join(f"{name}={format_value(value)}" for name, value in line.items()))


def spread(args):
    out = Path(args.out)
    params, avdd, _ = load_fit(Path(args.fit))
    generator = np.random.default_rng(args.seed)
    offsets = generator.normal(0.0, args.sigma_na * 1e-9, args.instances)
    cards = [dict(params, centre=params["centre"] + offset) for offset in offsets]
    print(f"model_spread: {args.instances} instances, sigma {args.sigma_na} nA, seed {args.seed}", flush=True)
    fracs = run_cards(out, cards, avdd)

    # error and monotonicity of each instance
    rows = []
    for k, frac in enumerate(fracs):
        error = code_errors(frac)
        rows.append({"instance": k, "offset_na": float(offsets[k] * 1e9),
                     "max_error_pct": float(np.max(np.abs(error)) * 100),
                     "worst_code": int(CODES[int(np.argmax(np.abs(error)))]),
                     "min_step_mv": float(np.min(np.diff(frac)) * avdd * 1e3)})
    write_csv(out / "spread.csv", rows)
    errors = np.array([row["max_error_pct"] for row in rows])
    summary = {"instances": args.instances, "sigma_na": args.sigma_na, "seed": args.seed,
               "offset_sigma_na": float(np.std(offsets, ddof=1) * 1e9),
               "error_mean_pct": float(np.mean(errors)), "error_sigma_pct": float(np.std(errors, ddof=1)),
               "error_worst_pct": float(np.max(errors)), "error_p95_pct": float(np.percentile(errors, 95)),
               "min_step_mv": float(min(row["min_step_mv"] for row in rows))}
    write_csv(out / "summary.csv", [summary])
    print(" ".join(f"{name}={format_value(value)}" for name, value in summary.items()))


def format_value(value):
    return f"{value:.4g}" if isinstance(value, float) else str(value)


def write_csv(path, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({name: format_value(value) for name, value in row.items()})
    print(f"wrote {path}", flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    over_codes = commands.add_parser("codes", help="each corner's fitted model over the 121 codes")
    over_codes.add_argument("runs", help="folder holding one model bench run a corner")
    over_codes.add_argument("--corners", default="typ,slow,fast")
    over_codes.add_argument("--out", default="build/model_codes/codes")
    over_spread = commands.add_parser("spread", help="instances with normally drawn centre offsets")
    over_spread.add_argument("fit", help="folder of the typ model bench run")
    over_spread.add_argument("--sigma-na", type=float, required=True)
    over_spread.add_argument("--instances", type=int, default=200)
    over_spread.add_argument("--seed", type=int, default=1)
    over_spread.add_argument("--out", default="build/model_spread")
    args = parser.parse_args()
    if args.command == "spread" and (args.instances < 2 or not args.sigma_na > 0):
        parser.error("at least two instances and a positive sigma are needed")
    try:
        codes(args) if args.command == "codes" else spread(args)
    except (OSError, ValueError, bench.BenchError) as error:
        print(f"runs: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
