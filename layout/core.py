# anisig drawn core

from kit import Block, main

# matched pairs: fingers, finger width and length in um
MATCHED = {
    "M3": (4, 1.825, 10.0),
    "M5": (4, 1.825, 10.0),
    "M4": (2, 1.125, 30.0),
    "M6": (2, 1.125, 30.0),
}

# neuron and divider devices: width and length in um
# M1 is 0.292 um wide in the schematic; the PCell contacts only widths on the 10 nm grid under 0.3 um.
NEURON = {
    "M1": (0.29, 0.3),
    "M2": (0.15, 0.2),
    "gate_switch": (0.5, 0.13),
    "pull": (0.3, 0.3),
    "clamp": (2.0, 0.2),
    "rail_switch": (4.0, 0.2),
    "trim_switch_p": (3.0, 0.13),
    "trim_switch_n": (1.0, 0.13),
    "trim_inverter": (0.3, 0.13),
}

# slope resistor segments of rppd from the rails inwards: bends, upper pins, lower pins
# A segment with odd bends has both pins at its foot; the last one has its second pin at the head.
SLOPE_LEG = (0.5, 40.4)
SLOPE = [
    (1, ("RTOP", "RU1"), ("RD1", "AVSS")),
    (3, ("RU1", "RU2"), ("RD2", "RD1")),
    (7, ("RU2", "RU3"), ("RD3", "RD2")),
    (18, ("RU3", "VOUT"), ("RD3", "VOUT")),
]

# divider gap of rppd in the same legs, VBP to VB and VB to VBN: bends and pins
GAP = [(4, ("VBP", "VB")), (6, ("VB", "VBN"))]

PORTS = ["SUM", "VOUT", "CLAMP", "VREFS", "VBA", "VBQ", "TRIM2", "TRIM1", "TRIM0", "PDI", "PDB", "AVDD", "AVSS"]

# inner nets that the benches probe, by their names in the extracted netlist
# A text without a pin shape names the net, so a probe still finds it when a faulty layout fails to match.
PROBES = {"AOUT": "xbuffer_aout", "FGP": "xbuffer_xstage_gp", "VB": "vb"}

# the compensation MIM's top and bottom plates
CAPACITOR = ("AOUT", "AVSS")


class Core(Block):
    def __init__(self):
        super().__init__("core", PORTS, PROBES)
        self.capacitor_nets = CAPACITOR

    def rppd(self, bends, first, second):
        return self.resistor("rppd", *SLOPE_LEG, bends, first, second)

    def slope_column(self, foot):
        """Stand the slope segments on the foot row's channel, each upper segment beside its lower twin.

        The switched segments come last, over their switches at the right of the foot row, and a dummy
        closes the right end. The divider gap stands first, in the same legs, and closes the left end
        in place of a dummy, because only its total and not its tap has to match."""
        column = [self.rppd(bends, *pins) for bends, pins in GAP]
        for bends, upper, lower in reversed(SLOPE):
            column += [self.rppd(bends, *upper), self.rppd(bends, *lower)]
        column.append(self.rppd(1, "AVSS", "AVSS"))
        self.stand(foot, column)


def matched_rows(core, kind, first, second, nets, rail, per_row):
    """Interleave two matched devices finger by finger, a dummy at each end of every row."""
    order = []
    for index in range(max(MATCHED[first][0], MATCHED[second][0])):
        order += [name for name in (first, second) if index < MATCHED[name][0]]
    rows = [order[start:start + per_row] for start in range(0, len(order), per_row)]
    _, width, length = MATCHED[first]
    lines = []
    for number, names in enumerate(rows):

        # mirror every other row
        if number % 2:
            names = names[::-1]

        devices = [core.mos(kind, width, length, 1, rail, rail, rail, rail, "dummy")]
        for name in names:
            drain, gate = nets[name]
            _, finger_width, finger_length = MATCHED[name]
            devices.append(core.mos(kind, finger_width, finger_length, 1, drain, gate, rail, rail, name))
        devices.append(core.mos(kind, width, length, 1, rail, rail, rail, rail, "dummy"))
        lines.append(devices)
    return lines


def floorplan(core):
    nmos = lambda w, l, ng, d, g, s, name="": core.mos("nmos", w, l, ng, d, g, s, "AVSS", name)  # noqa: E731
    pmos = lambda w, l, ng, d, g, s, b="AVDD", name="": core.mos("pmos", w, l, ng, d, g, s, b, name)  # noqa: E731
    neuron_nmos = lambda part, d, g, s: nmos(*NEURON[part], 1, d, g, s)  # noqa: E731
    neuron_pmos = lambda part, d, g, s: pmos(*NEURON[part], 1, d, g, s)  # noqa: E731

    # neuron and divider matched pairs
    # The 30 um fingers of M4 and M6 go two a row between dummies, which sets the core's width.
    for line in matched_rows(core, "nmos", "M4", "M6", {"M4": ("VOUT", "GN"), "M6": ("VBN", "G6")}, "AVSS", per_row=2):
        core.row(line)

    # buffer: minimum-current sink, its mirror pair in common centroid between dummies
    sink = lambda: nmos(4, 16, 1, "floorsink", "floormid", "floorsw4")  # noqa: E731
    sink_diode = lambda: nmos(4, 16, 1, "floormid", "floormid", "floorsw3")  # noqa: E731
    core.row([
        nmos(4, 16, 1, "AVSS", "AVSS", "AVSS"), sink_diode(), sink(), sink(), sink_diode(),
        nmos(4, 16, 1, "AVSS", "AVSS", "AVSS"),
        nmos(4, 2, 1, "floormid", "floorcas", "floorcas"), nmos(4, 2, 1, "DP", "floorcas", "floorsink"),
        nmos(2, 0.13, 1, "floorsw3", "PDB", "AVSS"), nmos(2, 0.13, 1, "AVSS", "PDB", "floorsw4"),
        nmos(1, 0.13, 1, "floorcas", "PDI", "AVSS"),
    ])

    # buffer: lower mirror, diode and output lines interleaved, and its output cascodes
    lower = []
    for _ in range(4):
        lower += [nmos(8, 4, 2, "DNB", "DN", "AVSS"), nmos(8, 4, 2, "OUTB", "DN", "AVSS")]
    core.row(lower + [nmos(8, 3, 2, "VOUT", "GC", "OUTB") for _ in range(4)])

    # buffer: PMOS followers in the SUM well, NMOS follower, class-AB replica and lower cascode,
    # and the minimum-current sources
    core.row([pmos(160, 0.3, 16, "DN", "FGP", "SUM", "SUM") for _ in range(4)] + [
        nmos(20, 0.5, 2, "DP", "AOUT", "SUM"), nmos(120, 0.5, 12, "AOUT", "AOUT", "midn"),
        nmos(16, 2, 2, "DN", "VBQ", "DNB"),
    ], [
        pmos(2, 0.13, 1, "floorsw1", "PDI", "AVDD"), pmos(4, 6, 1, "AVDD", "AVDD", "AVDD"),
        pmos(4, 6, 1, "floorcas", "VBA", "floorsw1"), pmos(4, 6, 1, "DN", "VBA", "floorsw2"),
        pmos(4, 6, 1, "AVDD", "AVDD", "AVDD"), pmos(2, 0.13, 1, "floorsw2", "PDI", "AVDD"),
    ])

    # neuron's NMOS knee, gate switches and pulls, the buffer's small devices, and the trim
    # switches under their slope segments
    # Each device's source is its left pad, so neighbours on one net share a Metal1 join.
    foot = core.row([
        neuron_nmos("clamp", "VOUT", "CLAMP", "AVSS"),
        neuron_nmos("M2", "M2N1", "GN", "VOUT"), neuron_nmos("M2", "M2N2", "GN", "M2N1"),
        neuron_nmos("M2", "M2N3", "GN", "M2N2"), neuron_nmos("M2", "M2N4", "GN", "M2N3"),
        neuron_nmos("M2", "AVDD", "GN", "M2N4"),
        neuron_nmos("gate_switch", "VBP", "PDB", "GP"), neuron_nmos("gate_switch", "GN", "PDB", "VBN"),
        neuron_nmos("pull", "AVSS", "PDI", "GN"), neuron_nmos("pull", "G6", "PDI", "AVSS"),
        neuron_nmos("gate_switch", "VBN", "PDB", "G6"), neuron_nmos("gate_switch", "G5", "PDB", "VBP"),
        nmos(1, 2, 1, "tailsw", "VBQ", "tail"), nmos(2, 0.13, 1, "AVSS", "PDB", "tailsw"),
        nmos(2, 0.13, 1, "battsw2", "PDB", "AVSS"), nmos(1, 2, 1, "battsnk", "VBQ", "battsw2"),
        nmos(1, 2, 1, "FGP", "VBQ", "battsnk"),
        nmos(1, 0.13, 1, "AVSS", "PDI", "DN"), nmos(1, 0.13, 1, "AOUT", "PDI", "AVSS"),
        nmos(1, 0.13, 1, "GC", "PDI", "AVSS"), nmos(2, 4, 1, "AVSS", "gdiode", "GC"),
        nmos(2, 4, 1, "gdiode", "gdiode", "AVSS"),
        pmos(1, 0.13, 1, "FGP", "PDB", "AVDD"), pmos(1, 0.13, 1, "AVDD", "PDB", "DP"),
        pmos(2, 0.5, 1, "loadsup", "PDI", "AVDD"), pmos(2, 4, 1, "load", "load", "loadsup"),
        pmos(2, 0.13, 1, "battsw", "PDI", "AVDD"), pmos(2, 2, 1, "battsrc", "VBA", "battsw"),
        pmos(2, 2, 1, "AOUT", "VBA", "battsrc"), pmos(2, 4, 1, "loadsup", "load", "AOUT"),
        pmos(2, 0.13, 1, "gtailsw", "PDI", "AVDD"), pmos(2, 2, 1, "gtail", "VBA", "gtailsw"),
        pmos(5, 0.5, 1, "gdiode", "DNB", "gtail"), pmos(5, 0.5, 1, "GC", "OUTB", "gtail"),
    ], [
        neuron_pmos("trim_switch_p", "RU3", "TRIM2", "RU2"), neuron_nmos("trim_switch_n", "RD3", "TRIMB2", "RD2"),
        neuron_pmos("trim_switch_p", "RU2", "TRIM1", "RU1"), neuron_nmos("trim_switch_n", "RD2", "TRIMB1", "RD1"),
        neuron_pmos("trim_switch_p", "RU1", "TRIM0", "RTOP"), neuron_pmos("rail_switch", "AVDD", "PDI", "RTOP"),
        neuron_nmos("trim_switch_n", "RD1", "TRIMB0", "AVSS"),
    ])

    core.slope_column(foot)

    # buffer: upper mirror, diode and output lines interleaved over three rows, and the replica
    diode = lambda: pmos(40, 4, 4, "DP", "DP", "AVDD")  # noqa: E731
    output = lambda: pmos(40, 4, 4, "VOUT", "DP", "AVDD")  # noqa: E731
    core.row([diode(), output(), diode(), pmos(20, 0.5, 2, "mid", "PDI", "midn", "mid"),
              pmos(80, 0.3, 8, "FGP", "FGP", "mid", "mid")])

    # buffer: upper mirror, and the neuron's PMOS knee, gate switches and pulls
    core.row([output(), diode(), output(),
              neuron_pmos("pull", "GP", "PDB", "AVDD"), neuron_pmos("gate_switch", "VBP", "PDI", "GP"),
              neuron_pmos("gate_switch", "GN", "PDI", "VBN"),
              neuron_pmos("gate_switch", "VBN", "PDI", "G6"), neuron_pmos("gate_switch", "G5", "PDI", "VBP"),
              neuron_pmos("pull", "AVDD", "PDB", "G5"),
              neuron_pmos("M1", "VOUT", "GP", "AVSS")])

    # buffer: upper mirror, the trim inverters and the input pair
    core.row([diode(), output(),
              neuron_pmos("trim_inverter", "AVDD", "TRIM0", "TRIMB0"),
              neuron_pmos("trim_inverter", "TRIMB1", "TRIM1", "AVDD"),
              neuron_pmos("trim_inverter", "AVDD", "TRIM2", "TRIMB2"),
              neuron_nmos("trim_inverter", "AVSS", "TRIM0", "TRIMB0"),
              neuron_nmos("trim_inverter", "TRIMB1", "TRIM1", "AVSS"),
              neuron_nmos("trim_inverter", "AVSS", "TRIM2", "TRIMB2"),
              nmos(10, 4, 1, "load", "VREFS", "tail"), nmos(10, 4, 1, "tail", "SUM", "AOUT"),
              nmos(10, 4, 1, "AOUT", "SUM", "tail"), nmos(10, 4, 1, "tail", "VREFS", "load")])

    # neuron and divider M3/M5 pair
    for line in matched_rows(core, "pmos", "M3", "M5", {"M3": ("VOUT", "GP"), "M5": ("VBP", "G5")}, "AVDD", per_row=4):
        core.row(line)


if __name__ == "__main__":
    main(Core(), floorplan, 26)
