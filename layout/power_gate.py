# anisig drawn power gate

import argparse
import os

from kit import Block

PORTS = ["PD", "PDI", "PDB", "VDDL", "PDL", "AVDD", "AVSS"]

# the VDDL hold MIM's top and bottom plates, and its side in um
CAPACITOR = ("VDDL", "AVSS")
CAPACITOR_SIZE = 20


class PowerGate(Block):
    def __init__(self):
        super().__init__("power_gate", PORTS)
        self.capacitor_nets = CAPACITOR


def floorplan(gate):
    nmos = lambda w, l, d, g, s: gate.mos("nmos", w, l, 1, d, g, s, "AVSS")  # noqa: E731
    pmos = lambda w, l, d, g, s: gate.mos("pmos", w, l, 1, d, g, s, "AVDD")  # noqa: E731

    # PD buffer, VDDL pull and the PDL NAND's pull-down
    # Each device's source is its left pad, so neighbours on one rail share a Metal1 join.
    gate.row([
        nmos(0.3, 0.2, "AVSS", "PD", "PDN"), nmos(1, 0.2, "PDI", "PDN", "AVSS"),
        nmos(1, 0.2, "AVSS", "PDI", "PDB"), nmos(0.5, 0.2, "VDDL", "PDI", "AVSS"),
        nmos(0.3, 0.5, "NPDL", "VDDL", "PDL"), nmos(0.3, 0.2, "AVSS", "PDB", "NPDL"),
    ])

    # PD buffer, VDDL header and the PDL NAND's pull-ups
    gate.row([
        pmos(0.6, 0.2, "AVDD", "PD", "PDN"), pmos(2, 0.2, "PDI", "PDN", "AVDD"),
        pmos(2, 0.2, "AVDD", "PDI", "PDB"), pmos(3, 0.2, "VDDL", "PDI", "AVDD"),
        pmos(3, 0.2, "AVDD", "PDI", "VDDL"), pmos(1, 0.2, "PDL", "VDDL", "AVDD"),
        pmos(1, 0.2, "AVDD", "PDB", "PDL"),
    ])


def build(path):
    gate = PowerGate()
    print("power_gate: placing devices")
    floorplan(gate)
    gate.place()

    print("power_gate: drawing and routing")
    gate.draw()
    gate.capacitor(CAPACITOR_SIZE)
    gate.route()
    gate.label()
    gate.write(path)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Draw the power gate from the kit's PCells.")
    parser.add_argument("-o", "--output", default="build/layout/power_gate.gds")
    arguments = parser.parse_args()
    os.makedirs(os.path.dirname(arguments.output) or ".", exist_ok=True)
    build(arguments.output)
