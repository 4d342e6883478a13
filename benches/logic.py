#!/usr/bin/env python3
"""Sequencer logic bench"""

import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "sequencer.sv"
WRAPPER = ROOT / "tb" / "anisig_logic.sv"
RESET_TB = ROOT / "tb" / "sequencer_reset_tb.sv"
MODEL = ROOT / "build" / "model" / "anisig.osdi"
BRIDGES = ROOT / "benches" / "bridges.spice"

VDD = 1.2
PERIOD = 62.5e-9
EDGE = 1e-9
RELEASE = 64
LAST = 128
HIGH = 0.9 * VDD
LOW = 0.1 * VDD

# PD held high for 16 periods before its fall
PD_HOLD = 16 * PERIOD

# A PD fall within one edge time of a rising CLK edge may count that edge or not, so both
# counts are accepted there. The RTL has no other aperture, and the one on transistors is set by
# the power gate and is measured by the aperture bench.
APERTURE = EDGE

# the specification's power-down clamp limit
VOUT_CLAMPED = 10e-3
SETTLE_PCT = 1.0

# The power-down checks start 100 ns into the run. The first outputs of Icarus reach the pins
# 1 ns after the start, and VOUT must first lose what the model's pole let it gain meanwhile.
START_SKIP = 100e-9
TAIL = 0.5e-6
FINAL_SPAN = 0.2e-6
STUCK = 3 * EDGE

COLUMNS = ("time", "v(clk)", "v(pd)", "v(rst_n)", "v(clamp)", "v(ready)", "v(clampl)", "v(readyl)", "v(vout)")
OUTPUTS = ("clamp", "ready", "clampl", "readyl")


class BenchError(Exception):
    """A run or a measurement that can't be read."""


@dataclass
class Run:
    name: str
    code: int
    offset: float
    rst_n_delay: float | None = None
    rst_n_release: float | None = None

    @property
    def pd_fall(self):
        return PD_HOLD + self.offset

    @property
    def rst_n_rise(self):
        if self.rst_n_release is not None:
            return self.rst_n_release
        if self.rst_n_delay is not None:
            return self.pd_fall + self.rst_n_delay
        return None

    @property
    def stop(self):
        start = max(self.pd_fall, self.rst_n_rise or 0.0)
        return start + (LAST + 1) * PERIOD + TAIL


def runs():
    """The offset sweep at code 0, the other codes, and RST_N before and after PD."""
    sweep = [Run(f"offset_{k:02d}", 0, k * PERIOD / 16) for k in range(16)]
    middle = 0.75 * PERIOD
    codes = [Run(f"code_{code:+d}", code, middle) for code in (60, -60)]
    orders = [
        Run("rst_n_before_pd", 0, middle, rst_n_release=PD_HOLD / 2),
        Run("rst_n_after_pd", 0, middle, rst_n_delay=16 * PERIOD),
    ]
    return sweep + codes + orders


# Measurements


def read_table(path, columns=COLUMNS):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, as lists of floats."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path.name} is missing")
    lines = path.read_text().splitlines()
    if not lines:
        raise BenchError(f"{path.name} is empty")
    header = lines[0].split()
    if tuple(header) != tuple(columns):
        raise BenchError(f"{path.name} has columns {header}, expected {list(columns)}")
    table = [[] for _ in columns]
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(columns):
            raise BenchError(f"{path.name} line {number} has {len(fields)} fields, expected {len(columns)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise BenchError(f"{path.name} line {number} is not numeric: {line.strip()}") from None
        for column, value in zip(table, values):
            column.append(value)
    if len(table[0]) < 2:
        raise BenchError(f"{path.name} holds fewer than two samples")
    time = table[0]
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise BenchError(f"{path.name} has time going backwards")
    return dict(zip(columns, table))


def crossings(time, values, level, rising):
    """Interpolated times at which values cross level upwards (rising) or downwards."""
    if len(time) != len(values):
        raise BenchError("time and values differ in length")
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1], values[index]
        if rising and before < level <= after or not rising and before > level >= after:
            fraction = (level - before) / (after - before)
            found.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
    return found


def edge_counts(edges, start, event, aperture=APERTURE):
    """Accepted numbers of the edge that caused event, counting edges after start.

    The edge that caused event is edge n if n edges lie in (start, event]. An edge within
    aperture of start may or may not be the first, so both counts are accepted then.
    """
    if event <= start:
        raise BenchError(f"event at {event:.4e} s is not after the start at {start:.4e} s")
    count = sum(1 for edge in edges if start < edge <= event)
    close = [edge for edge in edges if abs(edge - start) <= aperture and edge <= event]
    if not close:
        return {count}
    after = sum(1 for edge in close if edge > start)
    return {count - after, count - after + len(close)}


def value_at(time, values, moment):
    """Linear interpolation of values at moment."""
    if not time[0] <= moment <= time[-1]:
        raise BenchError(f"{moment:.4e} s lies outside the run ({time[0]:.4e} to {time[-1]:.4e} s)")
    for index in range(1, len(time)):
        if time[index] >= moment:
            span = time[index] - time[index - 1]
            if span == 0:
                return values[index]
            fraction = (moment - time[index - 1]) / span
            return values[index - 1] + fraction * (values[index] - values[index - 1])
    return values[-1]


def window(time, values, start, stop):
    """Samples of values with start <= time <= stop."""
    inside = [value for moment, value in zip(time, values) if start <= moment <= stop]
    if not inside:
        raise BenchError(f"no sample between {start:.4e} and {stop:.4e} s")
    return inside


def settle_error_pct(vout_ready, vout_final):
    """Error of VOUT at READY against its final value, in % of the final value."""
    if vout_final == 0:
        raise BenchError("the final VOUT is exactly 0, so an error in % of it is undefined")
    return 100 * abs(vout_ready - vout_final) / abs(vout_final)


def stuck_spans(time, values, low, high, longest):
    """(start, length) of every stretch between low and high that lasts longer than longest."""
    spans = []
    begin = None
    for moment, value in zip(time, values):
        between = low < value < high
        if between and begin is None:
            begin = moment
        elif not between and begin is not None:
            if moment - begin > longest:
                spans.append((begin, moment - begin))
            begin = None
    if begin is not None and time[-1] - begin > longest:
        spans.append((begin, time[-1] - begin))
    return spans


# Checks of one run


def check_run(run, table):
    """Failure messages of one run, and a progress summary."""
    failures = []
    time = table["time"]
    signal = {name: table[f"v({name})"] for name in ("clk", "pd", "rst_n", "vout") + OUTPUTS}
    if time[-1] < run.stop * 0.999:
        raise BenchError(f"{run.name} stopped at {time[-1]:.4e} s, before {run.stop:.4e} s")

    pd_falls = crossings(time, signal["pd"], VDD / 2, rising=False)
    if len(pd_falls) != 1:
        raise BenchError(f"{run.name}: PD falls {len(pd_falls)} times, expected once")
    pd_fall = pd_falls[0]
    start = pd_fall
    if run.rst_n_rise is not None:
        rst_n_rises = crossings(time, signal["rst_n"], VDD / 2, rising=True)
        if len(rst_n_rises) != 1:
            raise BenchError(f"{run.name}: RST_N rises {len(rst_n_rises)} times, expected once")
        start = max(start, rst_n_rises[0])
    clk_rises = crossings(time, signal["clk"], VDD / 2, rising=True)

    # power-down, then reset held by RST_N
    # The pins must read CLAMP high and READY low, as the always-on gates force them. On silicon
    # the sequencer's own outputs are undefined while VDDL is off, but here VDDL is not modelled
    # and PDL holds them in reset, so CLAMPL high and READYL low check that reset.
    held = [("power-down", START_SKIP, pd_fall)]
    if start > pd_fall:
        held.append(("RST_N low after PD", pd_fall, start))
    for phase, first, last in held:
        vout = max(window(time, signal["vout"], first, last))
        if vout > VOUT_CLAMPED:
            failures.append(f"VOUT reaches {vout * 1e3:.3f} mV in {phase}, above {VOUT_CLAMPED * 1e3:g} mV")
        for name, must_be_high in (("clamp", True), ("ready", False), ("clampl", True), ("readyl", False)):
            samples = window(time, signal[name], first, last)
            if must_be_high and min(samples) < HIGH:
                failures.append(f"{name.upper()} falls to {min(samples):.3f} V in {phase}")
            if not must_be_high and max(samples) > LOW:
                failures.append(f"{name.upper()} rises to {max(samples):.3f} V in {phase}")

    # CLAMP released at RELEASE, READY raised at LAST, each once
    # Edges count from the later of PD's fall and RST_N's rise.
    events = {}
    for name, rising, expected in (("clamp", False, RELEASE), ("clampl", False, RELEASE),
                                   ("ready", True, LAST), ("readyl", True, LAST)):
        moves = crossings(time, signal[name], VDD / 2, rising)
        moves = [moment for moment in moves if moment > start]
        if len(moves) != 1:
            failures.append(f"{name.upper()} {'rises' if rising else 'falls'} {len(moves)} times after the start, expected once")
            continue
        accepted = edge_counts(clk_rises, start, moves[0])
        events[name] = (moves[0], accepted)
        if expected not in accepted:
            edge = "/".join(str(count) for count in sorted(accepted))
            failures.append(f"{name.upper()} {'rises' if rising else 'falls'} at CLK edge {edge}, expected {expected}")

    # outputs never stuck between the levels
    for name in OUTPUTS:
        for begin, length in stuck_spans(time, signal[name], LOW, HIGH, STUCK):
            failures.append(f"{name.upper()} sits between levels for {length * 1e9:.1f} ns from {begin * 1e6:.4f} us")

    # VOUT at READY against its final value
    settle = None
    if "ready" in events:
        tail = window(time, signal["vout"], time[-1] - FINAL_SPAN, time[-1])
        vout_final = sum(tail) / len(tail)
        vout_ready = value_at(time, signal["vout"], events["ready"][0])
        settle = settle_error_pct(vout_ready, vout_final)
        if settle > SETTLE_PCT:
            failures.append(f"VOUT is {settle:.3f} % off its final {vout_final:.4f} V when READY rises")
    else:
        failures.append("VOUT at READY can't be judged, because READY did not rise once")

    summary = [f"PD {run.offset * 1e9:.2f} ns after a CLK edge"]
    for name in ("clamp", "ready"):
        if name in events:
            summary.append(f"{name.upper()} at edge {'/'.join(str(count) for count in sorted(events[name][1]))}")
    if settle is not None:
        summary.append(f"VOUT {settle:.4f} % off final at READY")
    return failures, ", ".join(summary)


# Simulation


def deck(run, vvp, model):
    """ngspice deck of one run."""
    if run.rst_n_rise is None:
        reset = f"pwl(0 {VDD})"
    else:
        reset = f"pwl(0 0 {run.rst_n_rise - EDGE / 2:.6e} 0 {run.rst_n_rise + EDGE / 2:.6e} {VDD})"
    pd_start = run.pd_fall - EDGE / 2
    return f"""\
* sequencer logic bench, run {run.name}
.param vdd={VDD} period={PERIOD:.6e}

* supply, core model and sampling load
* A plain capacitor loads VOUT, because the model is not the kit's circuit.
VAVDD AVDD 0 dc {{vdd}}
ISUM SUM 0 dc {run.code * 100e-9:.4e}
NCORE SUM VOUT CLAMP AVDD 0 anisig_core
.model anisig_core anisig_core
CSAMPLE VOUT 0 200f

* clock, power-down and reset through 1 kOhm with 1 ns edges
* CLK and PD cross half AVDD in the middle of their edges, so the offset is between those points.
VCLK SRC_CLK 0 pulse(0 {{vdd}} {PERIOD - EDGE / 2:.6e} {EDGE:.1e} {EDGE:.1e} {{period / 2 - {EDGE:.1e}}} {{period}})
RCLK SRC_CLK CLK 1k
VPD SRC_PD 0 pwl(0 {{vdd}} {pd_start:.6e} {{vdd}} {pd_start + EDGE:.6e} 0)
RPD SRC_PD PD 1k
VRST SRC_RST 0 {reset}
RRST SRC_RST RST_N 1k

* sequencer and top gates in Icarus
* Every bridge and the cosimulation get 10 ps, against XSPICE's default of 1 ns. ngspice lowers
* the case of sim_args, so the image is named from the run folder, where ngspice starts.
.include {BRIDGES}
.model sequencer_rtl d_cosim(simulation="ivlng" sim_args=["./{vvp.name}"] delay=10p)
ABRIDGE_IN [CLK PD RST_N] [clk_logic pd_logic rst_n_logic] to_logic
ALOGIC [clk_logic pd_logic rst_n_logic] [clamp_logic ready_logic clampl_logic readyl_logic] sequencer_rtl
ABRIDGE_OUT [clamp_logic ready_logic clampl_logic readyl_logic] [CLAMP READY CLAMPL READYL] from_logic

.control
pre_osdi {model}
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(clk) v(pd) v(rst_n) v(clamp) v(ready) v(clampl) v(readyl) v(vout)

* start from zero: the operating point is solved before Icarus posts its first outputs
tran 0.25n {run.stop:.6e} uic
wrdata {run.name}.dat v(clk) v(pd) v(rst_n) v(clamp) v(ready) v(clampl) v(readyl) v(vout)
.endc
.end
"""


def simulate(run, directory, vvp):
    """Run one deck in directory and return its table."""
    path = directory / f"{run.name}.sp"
    path.write_text(deck(run, vvp, MODEL))
    data = directory / f"{run.name}.dat"
    data.unlink(missing_ok=True)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=directory, capture_output=True, text=True)
    log = directory / f"{run.name}.log"
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"ngspice exited with {done.returncode} on {run.name} (see {log.name})")

    # A vvp that Icarus can't load leaves ngspice running with a warning only.
    for line in (done.stdout + done.stderr).splitlines():
        if re.search(r"error|warning|unable|mismatch|impossible|can't|cannot|message:", line, re.IGNORECASE):
            raise BenchError(f"ngspice on {run.name}: {line.strip()}")
    return read_table(data)


def compile_verilog(output, top, sources):
    done = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(output)] + [str(source) for source in sources],
                          capture_output=True, text=True)
    if done.returncode != 0 or not output.is_file():
        raise BenchError(f"iverilog failed on {top}:\n{done.stdout}{done.stderr}")


def figure(text, name):
    """The one integer printed as 'name = N' in text."""
    found = re.findall(rf"(?m)^{re.escape(name)} = (\d+)$", text)
    if len(found) != 1:
        raise BenchError(f"expected one line '{name} = N', found {len(found)}")
    return int(found[0])


def reset_test(directory):
    """Unknown outputs and failed checks of the reset test in Icarus."""
    binary = directory / "sequencer_reset_tb.vvp"
    compile_verilog(binary, "sequencer_reset_tb", [RESET_TB, WRAPPER, RTL])
    done = subprocess.run(["vvp", "-n", str(binary)], cwd=directory, capture_output=True, text=True)
    (directory / "sequencer_reset_tb.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"vvp exited with {done.returncode} on the reset test")
    messages = [line for line in done.stdout.splitlines() if line.startswith("FAIL")]
    return figure(done.stdout, "unknown_outputs"), figure(done.stdout, "reset_failures"), messages


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--dir", type=Path, default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--keep", action="store_true", help="keep each run's waveform file")
    args = parser.parse_args(argv)
    if args.dir is None:
        sys.exit("logic: no run folder, set SIGNOFF_DIR or give --dir")
    directory = args.dir.resolve()
    directory.mkdir(parents=True, exist_ok=True)

    try:
        # inputs built by make all
        for source in (RTL, WRAPPER, RESET_TB):
            if not source.is_file():
                raise BenchError(f"{source.relative_to(ROOT)} is missing")
        if not MODEL.is_file():
            raise BenchError(f"{MODEL.relative_to(ROOT)} is missing, run make model")

        # reset test in Icarus alone
        print("logic: reset test in Icarus", flush=True)
        unknown_outputs, reset_failures, messages = reset_test(directory)
        failures = []
        if reset_failures and not messages:
            raise BenchError(f"the reset test counts {reset_failures} failures but prints none")

        # cosimulation runs
        vvp = directory / "anisig_logic.vvp"
        compile_verilog(vvp, "anisig_logic", [WRAPPER, RTL])
        for run in runs():
            table = simulate(run, directory, vvp)
            found, summary = check_run(run, table)
            print(f"logic: {run.name}, code {run.code:+d}: {summary}", flush=True)
            failures += [f"FAIL {run.name}: {message}" for message in found]

            # drop the waveforms of a run once it is judged, about 6 MB each
            if not args.keep:
                (directory / f"{run.name}.dat").unlink()
    except BenchError as error:
        sys.exit(f"logic: {error}")

    for message in messages + failures:
        print(message)
    print(f"failures = {len(failures) + reset_failures}")
    print(f"unknown_outputs = {unknown_outputs}")


if __name__ == "__main__":
    main()
