#!/usr/bin/env python3
"""Slope trim search bench."""

import importlib.util
import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import fit  # noqa: E402

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
model_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_bench)

BenchError = model_bench.BenchError
CODES = tuple(range(8))
UNTRIMMED = 3
DECK = "trim_sweep.sp"


def sweep_file(code):
    return f"trim_sweep_{code}.txt"


def best_code(errors):
    """Code of the smallest error; on equal errors the code nearer 3 wins, then the lower code."""
    if not errors:
        raise BenchError("no code to choose from")
    for code, error in errors.items():
        if code not in CODES:
            raise BenchError(f"code {code!r} is not a trim code")
        if not (math.isfinite(error) and error >= 0):
            raise BenchError(f"code {code}: error {error!r} is not a finite size")
    return min(errors, key=lambda code: (errors[code], abs(code - UNTRIMMED), code))


def sweep_deck(header, netlist):
    control = []
    for code in CODES:
        control += [f"alterparam trim={code}", "reset", model_bench.SWEEP,
                    f"wrdata {sweep_file(code)} v(vout) v(avdd)"]
    return model_bench.core_deck("anisig core sweeps at the eight trim codes", header, netlist,
                                 "dc 0", "v(vout) v(avdd)", control)


def read_sweep(path):
    """Isum, VOUT and AVDD of one code's sweep as wrdata wrote it."""
    data = model_bench.read_columns(Path(path), 2, fit.POINTS)
    if np.max(np.abs(data[:, 2] - data[:, 0])) > 0:
        raise BenchError(f"{Path(path).name}: the two current columns differ")
    return fit.check_sweep(data[:, 0], data[:, 1], data[:, 3])


def figures(sweeps):
    """Printed figures from each code's (isum, vout, avdd)."""
    missing = [code for code in CODES if code not in sweeps]
    if missing:
        raise BenchError(f"no sweep at code {', '.join(map(str, missing))}")

    # measure each code
    errors, centres, slopes = {}, {}, {}
    for code in CODES:
        isum, vout, avdd = fit.check_sweep(*sweeps[code])
        frac = vout / avdd
        errors[code] = fit.worst_error(isum, frac)[0] * 100
        centres[code] = fit.crossing(isum, frac) * 1e9
        slopes[code] = fit.centre_slope(isum, frac, centres[code] * 1e-9) * fit.UNIT_A

    # A trim that never reached the circuit, or a failed sweep that left the previous code's plot
    # to wrdata, gives two codes one slope, so the slope must rise with the code.
    if not all(slopes[code + 1] > slopes[code] for code in CODES[:-1]):
        raise BenchError("the centre slope does not rise with the code: "
                         + ", ".join(f"{slopes[code]:.4g}" for code in CODES))

    best = best_code(errors)
    result = {"best_code": best, "best_error_pct": errors[best],
              "code3_error_pct": errors[UNTRIMMED]}
    result.update({f"error_pct_code{code}": errors[code] for code in CODES})
    result.update({f"centre_na_code{code}": centres[code] for code in CODES})
    result.update({f"slope_per_ua_code{code}": slopes[code] for code in CODES})
    result["centre_trim_na"] = max(abs(centres[CODES[0]] - centres[UNTRIMMED]),
                                   abs(centres[CODES[-1]] - centres[UNTRIMMED]))
    return result


def main():
    folder = Path(model_bench.environment("SIGNOFF_DIR")).resolve()
    header = Path(model_bench.environment("SIGNOFF_HEADER")).resolve()
    netlist = Path(model_bench.environment("SIGNOFF_NETLIST")).resolve()
    corner = os.environ.get("SIGNOFF_CORNER", "?")

    # sweep every code in one run
    model_bench.write_spiceinit(folder, header)
    for code in CODES:
        (folder / sweep_file(code)).unlink(missing_ok=True)
    model_bench.run_ngspice(folder, DECK, sweep_deck(header, netlist), bench="trim")

    # read and judge the sweeps
    sweeps = {code: read_sweep(folder / sweep_file(code)) for code in CODES}
    result = figures(sweeps)
    for code in CODES:
        print(f"trim: {corner} code {code}: error {result[f'error_pct_code{code}']:.3f} %, "
              f"centre {result[f'centre_na_code{code}']:.2f} nA", file=sys.stderr, flush=True)
    model_bench.print_figures(result)


if __name__ == "__main__":
    model_bench.run(main, "trim")
