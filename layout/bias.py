# anisig drawn bias

from kit import Block, main

PORTS = ["IREF", "PDI", "PDB", "VBN", "VBNC", "VBP", "VBPC", "VBA", "VBQ", "VREFS", "AVDD", "AVSS"]

# devices as in cells/bias.spice: width and length in um
NMOS_MIRROR = (2, 10)
NMOS_CASCODE = (8, 2)
SOURCE_SWITCH = (1, 0.13)
PMOS_MIRROR = (4, 4)
PMOS_CASCODE = (16, 2)
NMOS_UNIT = (0.5, 16)
PMOS_UNIT = (0.5, 8)
UNIT_CASCODE = (2, 2)
PULL = (0.5, 1)

# NMOS legs from the left, the master second: cascode drain, mirror drain and mirror source
NMOS_LEGS = [
    ("VBA", "NAM", "NASRC"),
    ("NGATE", "NMID", "NMSRC"),
    ("PCAS", "NPM", "NPSRC"),
    ("VBPC", "NUM", "NUSRC"),
]

# PMOS legs from the left: drain of the cascode and the mirror's drain
PMOS_LEGS = [("VBQ", "PQM"), ("PGATE", "PMID"), ("VBNC", "PNM")]

# rhigh legs, all 0.5 um wide and straight: length in um and the nets at the foot and the head
RHIGH_WIDTH = 0.5
PAIRS = [
    [(34, "IREF", "NGATE"), (34, "PGATE", "PCAS")],
    [(40, "VBNC", "VBN"), (34, "VBP", "VBPC")],
]
DIVIDER_UNITS = 20
DIVIDER_LENGTH = 50
DIVIDER_TAP = 11


class Bias(Block):
    def __init__(self):
        super().__init__("bias", PORTS)
        self.joins = []

    def nmos(self, size, drain, gate, source, name=""):
        return self.mos("nmos", *size, 1, drain, gate, source, "AVSS", name)

    def pmos(self, size, drain, gate, source, name=""):
        return self.mos("pmos", *size, 1, drain, gate, source, "AVDD", name)

    def rhigh(self, length, foot, head):
        return self.resistor("rhigh", RHIGH_WIDTH, length, 0, foot, head)

    def dummy(self, length):
        return self.rhigh(length, "AVSS", "AVSS")

    def divider(self):
        """The VREFS string as a serpentine: neighbours share a head or a foot, joined on Metal1.

        Only the string's ends and the VREFS tap go down to the foot channel."""
        units = []
        for index in range(DIVIDER_UNITS):
            foot = "DIVTOP" if index == 0 else "AVSS" if index == DIVIDER_UNITS - 1 else None
            head = "VREFS" if index == DIVIDER_TAP - 1 else None
            units.append(self.rhigh(DIVIDER_LENGTH, foot, head))
        for index in range(DIVIDER_UNITS - 1):
            end = 1 if index % 2 == 0 else 0
            self.joins.append((units[index], units[index + 1], end))
        return units

    def draw(self):
        super().draw()
        self.join()

    def join(self):
        """Join neighbouring resistor ends on Metal1."""
        for left, right, end in self.joins:
            (x1, y), (x2, _) = left.ends[end], right.ends[end]
            y += self.column_base
            self.box("Metal1", left.x + x1 - 0.15, y - 0.15, right.x + x2 + 0.15, y + 0.15)


def replica(bias, kind, unit, gate, cascode_gate, line, rail, prefix, numbers, mirrored=False):
    """Units in a row between dummies, each beside its own cascode.

    A mirrored row runs from the right, with source and drain swapped so that each unit still
    shares its pad with its cascode."""
    device = bias.nmos if kind == "nmos" else bias.pmos
    devices = [device(unit, rail, rail, rail, "dummy")]
    for number in numbers:
        inner = f"{prefix}{number}"
        if mirrored:
            devices += [device(UNIT_CASCODE, inner, cascode_gate, line), device(unit, rail, gate, inner)]
        else:
            devices += [device(unit, inner, gate, rail), device(UNIT_CASCODE, line, cascode_gate, inner)]
    devices.append(device(unit, rail, rail, rail, "dummy"))
    return devices


def floorplan(bias):
    nmos, pmos = bias.nmos, bias.pmos

    # NMOS replica of VBN in two rows of five units
    bias.row(replica(bias, "nmos", NMOS_UNIT, "VBN", "VBNC", "VBN", "AVSS", "NR", range(5)))
    foot = bias.row(replica(bias, "nmos", NMOS_UNIT, "VBN", "VBNC", "VBN", "AVSS", "NR", range(9, 4, -1), True))

    # rhigh pairs and the VREFS string, each between dummies
    column = []
    for pair in PAIRS:
        longest = max(length for length, _, _ in pair)
        column += [bias.dummy(longest)] + [bias.rhigh(*resistor) for resistor in pair] + [bias.dummy(longest)]
    column += [bias.dummy(DIVIDER_LENGTH)] + bias.divider() + [bias.dummy(DIVIDER_LENGTH)]
    bias.stand(foot, column)

    # NMOS master and its copies: switch, mirror device and cascode in each leg, dummies at the ends
    row = [nmos(NMOS_MIRROR, "AVSS", "AVSS", "AVSS", "dummy")]
    for cascode_drain, middle, source in NMOS_LEGS:
        row += [
            nmos(SOURCE_SWITCH, source, "PDB", "AVSS"),
            nmos(NMOS_MIRROR, middle, "NGATE", source),
            nmos(NMOS_CASCODE, cascode_drain, "IREF", middle),
        ]
    row.append(nmos(NMOS_MIRROR, "AVSS", "AVSS", "AVSS", "dummy"))
    bias.row(row)

    # PMOS replica of VBP in two rows of five units
    bias.row(replica(bias, "pmos", PMOS_UNIT, "VBP", "VBPC", "VBP", "AVDD", "PR", range(5)))
    bias.row(replica(bias, "pmos", PMOS_UNIT, "VBP", "VBPC", "VBP", "AVDD", "PR", range(9, 4, -1), True))

    # NMOS pulls and the buffer's NMOS source diode
    bias.row([
        nmos(PULL, "IREF", "PDI", "AVSS"), nmos(PULL, "VBN", "PDI", "AVSS"),
        nmos(PULL, "VBNC", "PDI", "AVSS"), nmos(PULL, "VBQ", "PDI", "AVSS"),
        nmos((1, 2), "VBQ", "VBQ", "AVSS"),
    ])

    # PMOS master and its copies, mirror device and cascode in each leg, then the pulls,
    # the buffer's PMOS source diode and the divider header
    row = [pmos(PMOS_MIRROR, "AVDD", "AVDD", "AVDD", "dummy")]
    for cascode_drain, middle in PMOS_LEGS:
        row += [pmos(PMOS_MIRROR, middle, "PGATE", "AVDD"), pmos(PMOS_CASCODE, cascode_drain, "PCAS", middle)]
    row.append(pmos(PMOS_MIRROR, "AVDD", "AVDD", "AVDD", "dummy"))
    row += [pmos(PULL, net, "PDB", "AVDD") for net in ("PGATE", "PCAS", "VBP", "VBPC", "VBA")]
    row += [pmos((2, 2), "VBA", "VBA", "AVDD"), pmos((2, 0.5), "DIVTOP", "PDI", "AVDD")]
    bias.row(row)


if __name__ == "__main__":
    main(Bias(), floorplan)
