#!/usr/bin/env python3
# Macro area estimate

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MICRO = {"u": 1.0, "n": 1e-3}

# schematic blocks of the channel and how often each is placed
BLOCKS = {"bias": 1, "synapse": 4, "power_gate": 1}
CORE_FILES = ("buffer", "neuron", "divider")


def value(text):
    match = re.fullmatch(r"([0-9.]+)([un])", text)
    if not match:
        raise ValueError(f"can't read the size {text!r}")
    return float(match.group(1)) * MICRO[match.group(2)]


def footprint(path):
    """Summed device footprints of one cell file, in um2: each device grown by 1 um on both axes."""
    total = 0.0
    devices = 0
    for line in Path(path).read_text().splitlines():
        if not line.startswith("X"):
            continue
        line = line.split("$")[0]
        sizes = dict(re.findall(r"\b(w|l|ng)=(\S+)", line))
        if re.search(r"\b(sg13_lv_nmos|sg13_lv_pmos|rhigh|rppd|cap_cmim)\b", line):
            if "w" not in sizes or "l" not in sizes:
                raise ValueError(f"{path}: device without w and l: {line}")
            fingers = int(sizes.get("ng", "1"))
            total += (value(sizes["w"]) + fingers * 1.0) * (value(sizes["l"]) + 1.0)
            devices += 1
    if devices == 0:
        raise ValueError(f"{path}: no devices")
    return total


def chip_area(log):
    match = re.search(r"Chip area for (?:module|top module) '\\?sequencer':\s*([0-9.]+)", Path(log).read_text())
    if not match:
        raise ValueError(f"{log}: no chip area of the sequencer")
    return float(match.group(1))


def main():
    parser = argparse.ArgumentParser(description="Estimate the macro's area from the drawn core's density.")
    parser.add_argument("--core-area", type=float, required=True, help="core.area_um2 from signoff")
    parser.add_argument("--yosys-log", default="build/sequencer/yosys.log")
    parser.add_argument("--utilisation", type=float, default=0.5, help="standard-cell utilisation of the sequencer")
    parser.add_argument("--routing", type=float, default=1.2, help="factor for wiring between the blocks")
    arguments = parser.parse_args()

    # density of the drawn core
    core = sum(footprint(ROOT / "cells" / f"{name}.spice") for name in CORE_FILES)
    density = arguments.core_area / core
    print(f"core: {core:.0f} um2 of device footprints, drawn in {arguments.core_area:.0f} um2 (factor {density:.2f})")

    # other blocks at the core's density
    total = arguments.core_area
    for name, count in BLOCKS.items():
        area = count * footprint(ROOT / "cells" / f"{name}.spice") * density
        print(f"{name}: {count} x, estimated {area:.0f} um2")
        total += area

    # sequencer and the top's gates at the given utilisation
    logic = chip_area(arguments.yosys_log) / arguments.utilisation
    print(f"sequencer: estimated {logic:.0f} um2")
    total = (total + logic) * arguments.routing
    print(f"macro: estimated {total:.0f} um2 with {arguments.routing:.2f} times for wiring between the blocks")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        sys.exit(f"area_estimate: {error}")
