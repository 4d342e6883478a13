#!/usr/bin/env python3
"""Model bench: fit and compare the core model."""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import fit  # noqa: E402

OSDI = ROOT / "build" / "model" / "anisig.osdi"
KIT_OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
CLAMP_FALL_S = 100e-9
STOP_S = 3e-6
SWEEP = "dc ISUM -6u 6u 0.1u"

BENCH = """\
* untrimmed part
.param trim=3

* supplies
VAVDD AVDD 0 dc {{vdd}}
VAVSS AVSS 0 dc 0

* clamp through 1 kOhm
VCLAMP DCLAMP 0 {clamp}
RCLAMP DCLAMP CLAMP 1k

.options method=gear reltol=1e-4
"""


class BenchError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def kit_osdi_lines(header):
    """osdi lines for the kit's compact models, found beside the model libraries of the header."""
    for line in Path(header).read_text().splitlines():
        match = re.match(r"\.lib\s+(\S+)/models/cornerMOSlv\.lib\b", line, re.IGNORECASE)
        if match:
            folder = Path(match.group(1)) / "osdi"
            lines = []
            for name in KIT_OSDI:
                if not (folder / name).is_file():
                    raise BenchError(f"kit model {folder / name} not found")
                lines.append(f"osdi {folder / name}")
            return lines
    raise BenchError(f"{header}: no cornerMOSlv.lib line")


def write_spiceinit(folder, header):
    """Load the kit's compact models in every run of this folder."""
    init = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"] + kit_osdi_lines(header)
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")


def run_ngspice(folder, deck_name, text, bench="model"):
    """Write a deck, run it in batch mode and raise on any sign of a failed run."""
    deck = folder / deck_name
    deck.write_text(text)
    log = folder / (deck.stem + ".log")
    print(f"{bench}: running {deck_name}", file=sys.stderr, flush=True)
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    output = log.read_text(errors="replace")
    bad = [line for line in output.splitlines()
           if re.match(r"\s*error", line, re.IGNORECASE) or "aborted" in line
           or "timestep too small" in line.lower()]
    if status != 0 or bad:
        raise BenchError(f"{deck_name} failed (exit {status}): {'; '.join(bad[:3]) or 'see ' + log.name}")


def read_columns(path, count, points):
    """Read a wrdata file: count (x, y) pairs a row, and points rows if given."""
    if not path.is_file():
        raise BenchError(f"{path.name} was not written")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path.name}: unreadable value ({error})") from None
    rows = data.shape[0] if points is None else points
    if data.shape != (rows, 2 * count) or rows < 2 or not np.all(np.isfinite(data)):
        raise BenchError(f"{path.name}: {data.shape} values, {(rows, 2 * count)} expected")
    return data


# bias, power gate, reference and load as in the core's own bench; signoff's netlist holds the core
CELL_INCLUDES = [f".include {ROOT / 'cells' / name}.spice" for name in ("bias", "power_gate")] + [
    f".include {ROOT / 'benches' / 'core_drive.spice'}"]


def core_deck(title, header, netlist, clamp, saved, control):
    """A deck of the core in its drive, with the clamp source and the control lines given."""
    return "\n".join([
        f"* {title}",
        f".include {header}",
        f".include {netlist}",
        *CELL_INCLUDES,
        BENCH.format(clamp=clamp),
        f".save {saved}",
        ".control",
        "set num_threads=1",
        *control,
        ".endc",
        ".end",
        "",
    ])


def sweep_deck(header, netlist):
    return core_deck("anisig core sweep for the model fit", header, netlist, "dc 0",
                     "v(vout) v(avdd) v(sum)",
                     [SWEEP, "wrdata core_sweep.txt v(vout) v(avdd) v(sum)"])


def clamp_deck(header, netlist):
    fall = f"{CLAMP_FALL_S:.4g}"
    clamp = f"pwl(0 {{vdd}} {fall} {{vdd}} {CLAMP_FALL_S + 1e-9:.4g} 0)"
    return core_deck("anisig core settling after CLAMP falls, code 0", header, netlist, clamp,
                     "v(vout) v(clamp)",
                     [f"tran 1n {STOP_S:.4g}", "wrdata core_clamp.txt v(vout) v(clamp)"])


def model_deck(params, vdd):
    values = " ".join(f"{name}={params[name]:.9g}" for name in MODEL_PARAMETERS)
    return "\n".join([
        "* anisig core model sweep",
        f"VAVDD AVDD 0 dc {vdd}",
        "VAVSS AVSS 0 dc 0",
        "VCLAMP DCLAMP 0 dc 0",
        "RCLAMP DCLAMP CLAMP 1k",
        "ISUM SUM AVSS dc 0",
        "NCORE SUM VOUT CLAMP AVDD AVSS core_model",
        f".model core_model anisig_core {values}",
        "",
        "* Tighten the Newton tolerances, because the default reltol leaves 1 mV near the knees.",
        ".options reltol=1e-7 vntol=1e-9",
        ".control",
        f"pre_osdi {OSDI}",
        "set num_threads=1",
        SWEEP,
        "wrdata model_sweep.txt v(vout) v(avdd)",
        ".endc",
        ".end",
        "",
    ])


MODEL_PARAMETERS = ("centre", "slope", "knee_high", "knee_low", "level_high", "level_low", "tau",
                    "sum_frac")


def first_crossing(time, wave, level):
    """Time at which wave first passes level, by linear interpolation."""
    side = wave >= level
    changes = np.nonzero(side[1:] != side[:-1])[0]
    if changes.size == 0:
        raise BenchError(f"the wave never crosses {level:.4g}")
    k = changes[0]
    return time[k] + (level - wave[k]) * (time[k + 1] - time[k]) / (wave[k + 1] - wave[k])


def settling_time(time, vout, clamp, final):
    """Time from CLAMP's mid-point to VOUT at 1 - 1/e of its final level."""
    if not final > 0:
        raise BenchError("final VOUT is not positive")
    if vout[0] >= (1 - np.exp(-1)) * final:
        raise BenchError("VOUT was up before CLAMP fell")
    released = first_crossing(time, clamp, 0.5 * clamp[0])
    risen = first_crossing(time, vout, (1 - np.exp(-1)) * final)
    if risen < released:
        raise BenchError("VOUT rose before CLAMP fell")
    return risen - released


def main():
    folder = Path(environment("SIGNOFF_DIR")).resolve()
    header = Path(environment("SIGNOFF_HEADER")).resolve()
    netlist = Path(environment("SIGNOFF_NETLIST")).resolve()
    vdd = float(environment("SIGNOFF_VDD"))
    if not OSDI.is_file():
        raise BenchError(f"{OSDI} is missing; run make model")

    # load the kit's models
    write_spiceinit(folder, header)

    # sweep the core
    run_ngspice(folder, "core_sweep.sp", sweep_deck(header, netlist))
    data = read_columns(folder / "core_sweep.txt", 3, fit.POINTS)
    isum, vout, avdd, vsum = data[:, 0], data[:, 1], data[:, 3], data[:, 5]
    fit.write_sweep(folder / "core_sweep.csv", isum, vout, avdd)
    isum, vout, avdd = fit.read_sweep(folder / "core_sweep.csv")

    # fit the static transfer
    params = fit.fit_transfer(isum, vout, avdd)
    zero = int(np.argmin(np.abs(isum)))
    params["sum_frac"] = float(vsum[zero] / avdd[zero])

    # time the release at code 0
    run_ngspice(folder, "core_clamp.sp", clamp_deck(header, netlist))
    wave = read_columns(folder / "core_clamp.txt", 2, None)
    params["tau"] = settling_time(wave[:, 0], wave[:, 1], wave[:, 3], vout[zero])
    (folder / "fit.json").write_text(json.dumps(params, indent=2) + "\n")

    # sweep the model with the fitted parameters
    run_ngspice(folder, "model_sweep.sp", model_deck(params, vdd))
    model = read_columns(folder / "model_sweep.txt", 2, fit.POINTS)
    if np.max(np.abs(model[:, 0] - isum)) > 1e-12:
        raise BenchError("the model sweep's currents differ from the core sweep's")
    model_vout = model[:, 1]

    # compare and report
    deviation = fit.max_deviation_pct(model_vout, vout, avdd)
    transistor_error, _ = fit.worst_error(isum, vout / avdd)
    model_error, _ = fit.worst_error(isum, model_vout / avdd)
    figures = {
        "max_deviation_pct": deviation,
        "fit_deviation_pct": params["fit_deviation_pct"],
        "centre_na": params["centre"] * 1e9,
        "slope_per_ua": params["slope"] * fit.UNIT_A,
        "knee_high": params["knee_high"],
        "knee_low": params["knee_low"],
        "level_high": params["level_high"],
        "level_low": params["level_low"],
        "sum_frac": params["sum_frac"],
        "tau_ns": params["tau"] * 1e9,
        "transistor_error_pct": transistor_error * 100,
        "model_error_pct": model_error * 100,
    }
    print_figures(figures)


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def run(main, bench):
    """Run a bench's main and exit non-zero on any failure."""
    try:
        main()
    except (BenchError, fit.SweepError, OSError, ValueError) as error:
        print(f"{bench}: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    run(main, "model")
