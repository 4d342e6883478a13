#!/usr/bin/env python3
"""Centre offset split by device group."""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Each group is the cell file and the instance names whose mismatch stays on.
GROUPS = {
    "m3_m4": ("neuron.spice", r"XM[34]_\d+"),
    "m5_m6": ("divider.spice", r"XM[56]_\d+"),
    "upper_mirror": ("buffer.spice", r"XMU[DO]\d+"),
    "lower_mirror": ("buffer.spice", r"XMLB[12][A-D]"),
    "input_pair": ("buffer.spice", r"XM[12][AB]"),
    "slope_resistors": ("neuron.spice", r"XR[UD]"),
}
KIT_DEVICES = re.compile(r"\s(sg13_lv_nmos|sg13_lv_pmos|rhigh|rppd|rsil)\s")


def in_group(group, cell, name):
    if group == "rest":
        return not any(cell == file and re.fullmatch(pattern, name) for file, pattern in GROUPS.values())
    file, pattern = GROUPS[group]
    return cell == file and re.fullmatch(pattern, name) is not None


def quiet_line(line):
    """Turn the kit's mismatch off on one instance line."""
    body, bar, comment = line.partition(" $")
    return body.rstrip() + " mm_ok=0" + (bar + comment if bar else "")


def write_variant(group, out):
    cells = out / group / "cells"
    cells.mkdir(parents=True, exist_ok=True)
    kept = []

    # copy every cell, mismatch off outside the group
    for source in sorted((ROOT / "cells").glob("*.spice")):
        lines = []
        for line in source.read_text().splitlines():
            name = line.split()[0] if line.strip() else ""
            if name.startswith("X") and KIT_DEVICES.search(line):
                if in_group(group, source.name, name):
                    kept.append(f"{source.stem}.{name}")
                else:
                    line = quiet_line(line)
            lines.append(line)
        (cells / source.name).write_text("\n".join(lines) + "\n")
    if not kept:
        sys.exit(f"group {group} matches no device")

    # point a copy of the configuration at those cells
    config = (ROOT / "signoff" / "anisig.toml").read_text()
    old = 'schematic = "cells/{cell}.spice"'
    if old not in config:
        sys.exit("signoff/anisig.toml has no cells/{cell}.spice schematic line")
    path = (cells.relative_to(ROOT) if cells.is_relative_to(ROOT) else cells) / "{cell}.spice"
    (out / f"{group}.toml").write_text(config.replace(old, f'schematic = "{path}"'))
    print(f"{group}: mismatch on {len(kept)} devices ({', '.join(kept)})")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("groups", nargs="*", default=[*GROUPS, "rest"])
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "centre_shares")
    args = parser.parse_args()
    for group in args.groups:
        if group != "rest" and group not in GROUPS:
            sys.exit(f"unknown group {group}")
        write_variant(group, args.out.resolve())


if __name__ == "__main__":
    main()
