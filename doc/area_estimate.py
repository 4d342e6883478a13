#!/usr/bin/env python3
# Macro area estimate

import argparse
import re
import sys
from pathlib import Path

# drawn blocks of the channel and how often each is placed
BLOCKS = {"core": 1, "synapse": 4, "bias": 1, "power_gate": 1}


def drawn_area(text):
    match = re.fullmatch(r"(\w+)=([0-9.]+)", text)
    if not match or match.group(1) not in BLOCKS:
        raise argparse.ArgumentTypeError(f"expected BLOCK=UM2 with BLOCK one of {', '.join(BLOCKS)}, got {text!r}")
    return match.group(1), float(match.group(2))


def chip_area(log):
    match = re.search(r"Chip area for (?:module|top module) '\\?sequencer':\s*([0-9.]+)", Path(log).read_text())
    if not match:
        raise ValueError(f"{log}: no chip area of the sequencer")
    return float(match.group(1))


def main():
    parser = argparse.ArgumentParser(description="Estimate the macro's area from its drawn blocks.")
    parser.add_argument("--area", type=drawn_area, action="append", default=[], metavar="BLOCK=UM2",
                        help="a drawn block's BLOCK.area_um2 from signoff, once for each block")
    parser.add_argument("--yosys-log", default="build/sequencer/yosys.log")
    parser.add_argument("--utilisation", type=float, default=0.5, help="standard-cell utilisation of the sequencer")
    parser.add_argument("--routing", type=float, default=1.2, help="factor for wiring between the blocks")
    arguments = parser.parse_args()
    areas = dict(arguments.area)
    missing = [name for name in BLOCKS if name not in areas]
    if missing:
        raise ValueError(f"no area given for {', '.join(missing)}")

    # drawn blocks as placed
    total = 0.0
    for name, count in BLOCKS.items():
        print(f"{name}: {count} x {areas[name]:.0f} um2")
        total += count * areas[name]

    # sequencer and the top's gates at the given utilisation
    logic = chip_area(arguments.yosys_log) / arguments.utilisation
    print(f"sequencer: estimated {logic:.0f} um2")
    print(f"blocks: {total + logic:.0f} um2")
    total = (total + logic) * arguments.routing
    print(f"macro: estimated {total:.0f} um2 with {arguments.routing:.2f} times for wiring between the blocks")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        sys.exit(f"area_estimate: {error}")
