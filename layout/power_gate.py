# anisig drawn power gate

from kit import Block, main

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


if __name__ == "__main__":
    main(PowerGate(), floorplan, CAPACITOR_SIZE)
