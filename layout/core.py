# anisig drawn core

import argparse
import os
import sys

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KLAYOUT_PYTHON = os.path.join(PDK_ROOT, "ihp-sg13g2/libs.tech/klayout/python")
sys.path.insert(0, KLAYOUT_PYTHON)
sys.path.insert(0, os.path.join(KLAYOUT_PYTHON, "pycell4klayout-api/source/python"))

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

# matched pairs: fingers, finger width and length in um
MATCHED = {
    "M3": (4, 1.825, 10.0),
    "M5": (4, 1.825, 10.0),
    "M4": (2, 1.125, 30.0),
    "M6": (2, 1.125, 30.0),
}

# pitches and gaps in um
# Devices sit 0.7 um apart: each pmos PCell draws pSD 0.18 um past its Activ, and a
# 0.6 um gap left a notch under the 0.31 um of pSD.b.
TRACK_PITCH = 0.5
TRUNK_PITCH = 0.6
DEVICE_GAP = 0.7
WELL_GAP = 2.5
TAP_RUN = 30.0
FINGERS_PER_ROW = 4

LAYERS = {"GatPoly": 5, "Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "TopMetal1": 126, "NWell": 31}
PORTS = ["SUM", "VOUT", "CLAMP", "VREFS", "VBA", "VBQ", "PDI", "PDB", "AVDD", "AVSS"]

# inner nets that the benches probe, by their names in the extracted netlist
# A text without a pin shape names the net, so a probe still finds it when a faulty layout fails to match.
PROBES = {"AOUT": "xbuffer_aout", "FGP": "xbuffer_xstage_gp", "VB": "vb"}


class Pin:
    def __init__(self, role, net, x, y, top=0.0, gates=()):
        self.role, self.net, self.x, self.y, self.top, self.gates = role, net, x, y, top, gates


class Device:
    def __init__(self, kind, cell, pins, body=None, name=""):
        self.kind, self.cell, self.pins, self.body, self.name = kind, cell, pins, body, name
        self.x = 0.0


class Core:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("core")
        self.rows = []
        self.placed = []
        self.channels = []
        self.resistors = []
        self.vias = {}
        self.extra_trunk = {}

    # drawing helpers

    def layer(self, name, purpose=0):
        return self.layout.layer(LAYERS[name], purpose)

    def box(self, name, x1, y1, x2, y2):
        self.top.shapes(self.layer(name)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def pcell(self, name, params):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise RuntimeError(f"PCell {name} {params} was not made")
        return cell

    def shapes_of(self, cell, number, datatype):
        boxes = set()
        for index in self.layout.layer_indexes():
            info = self.layout.get_info(index)
            if info.layer == number and info.datatype == datatype:
                found = cell.begin_shapes_rec(index)
                while not found.at_end():
                    shape = found.shape()
                    if shape.is_box() or shape.is_polygon():
                        box = shape.dbbox().transformed(found.dtrans())
                        boxes.add((round(box.left, 3), round(box.bottom, 3), round(box.right, 3), round(box.top, 3)))
                    found.next()
        return sorted(boxes)

    def via(self, bottom, top, x, y):
        key = (bottom, top)
        if key not in self.vias:
            # via_stack needs integer counts: with strings its PCell fails and KLayout goes on
            self.vias[key] = self.pcell("via_stack", {"b_layer": bottom, "t_layer": top, "vn_columns": 1, "vn_rows": 1})
        self.top.insert(pya.DCellInstArray(self.vias[key].cell_index(), pya.DTrans(x, y)))

    # devices

    def mos(self, kind, w, l, ng, drain, gate, source, body, name=""):
        """A MOS: sources on the even strips, drains on the odd ones, one gate pin for all fingers."""
        cell = self.pcell(kind, {"w": f"{w:.4f}u", "l": f"{l:.4f}u", "ng": str(ng)})
        top = max(box[3] for box in self.shapes_of(cell, 1, 0))
        strips = sorted({(box[0], box[2], box[3]) for box in self.shapes_of(cell, 8, 0)})
        pins = [Pin("pad", source if index % 2 == 0 else drain, round((left + right) / 2, 3), strip_top, top)
                for index, (left, right, strip_top) in enumerate(strips)]
        gates = sorted({(box[0], box[2]) for box in self.shapes_of(cell, 5, 0)})
        pins.append(Pin("gate", gate, 0.0, 0.0, gates=gates))
        return Device(kind, cell, pins, body, name)

    def tap(self, kind, height, net):
        length = max(height, 1.0)
        cell = self.pcell(kind, {"w": "1u", "l": f"{length:.3f}u"})
        return Device(kind, cell, [Pin("tap", net, 0.5, length - 0.3)], net if kind == "ntap1" else None)

    def rhigh(self, w, l, bends, first, second):
        cell = self.pcell("rhigh", {"w": f"{w}u", "l": f"{l}u", "b": str(bends)})
        pads = self.shapes_of(cell, 8, 2)
        pins = [Pin("resistor", net, round((box[0] + box[2]) / 2, 3), round((box[1] + box[3]) / 2, 3))
                for box, net in zip(pads, (first, second))]
        self.resistors.append(Device("rhigh", cell, pins))

    # floorplan

    def row(self, kind, devices):
        self.rows.append((kind, devices))

    def place(self):
        """Place rows bottom up, each between its gate channel and its pad channel."""
        y = 0.0
        self.row_right = 0.0
        for kind, devices in self.rows:
            height = max(self._top(device) for device in devices)
            items = self._with_taps(kind, devices, height)

            # line up the devices left to right
            x = 0.0
            previous = None
            for device in items:
                if previous is not None:
                    x += WELL_GAP if (kind == "pmos" and device.body != previous.body) else DEVICE_GAP
                device.x = x - self._left(device)
                x = device.x + self._right(device)
                previous = device
            self.row_right = max(self.row_right, x)

            # open one track a net in the channels below and above
            gate_nets = sorted({pin.net for device in items for pin in device.pins if pin.role == "gate"})
            pad_nets = sorted({pin.net for device in items for pin in device.pins if pin.role in ("pad", "tap")})
            gate_channel = self._channel(y, gate_nets)
            base = gate_channel["top"] + 1.0
            pad_channel = self._channel(base + height + 1.0, pad_nets)
            self.channels += [gate_channel, pad_channel]
            self.placed.append((kind, items, base, height, gate_channel, pad_channel))
            y = pad_channel["top"] + 0.5
        self.height = y

    def resistor_column(self):
        """Stand the resistors right of the trunks, their pins on extra tracks under the first channel."""
        nets = set()
        for channel in self.channels:
            nets |= set(channel["tracks"])
        self.trunk_left = self.row_right + 2.0
        x = self.trunk_left + TRUNK_PITCH * (len(nets) + 2) + 2.0
        bottom = self.channels[0]
        self.column_base = bottom["top"] + 1.61
        added = sorted({pin.net for device in self.resistors for pin in device.pins} - set(bottom["tracks"]))
        for index, net in enumerate(added):
            bottom["tracks"][net] = bottom["bottom"] - 0.4 - TRACK_PITCH * (index + 1)
        for device in self.resistors:
            device.x = x + 0.2
            x += 2.58

    def _channel(self, y, nets):
        tracks = {net: y + 0.4 + TRACK_PITCH * index for index, net in enumerate(nets)}
        return {"tracks": tracks, "top": y + 0.4 + TRACK_PITCH * max(len(nets) - 1, 0) + 0.4, "bottom": y, "stubs": {}}

    def _top(self, device):
        return max(self.shapes_of(device.cell, 1, 0), key=lambda box: box[3])[3] if device.kind in ("nmos", "pmos") else 0.3

    def _left(self, device):
        return min(box[0] for box in self.shapes_of(device.cell, 1, 0))

    def _right(self, device):
        return max(box[2] for box in self.shapes_of(device.cell, 1, 0))

    def _with_taps(self, kind, devices, height):
        """Put a tap at the start of every well and wherever a run of devices passes TAP_RUN."""
        tap = "ntap1" if kind == "pmos" else "ptap1"
        items, run, body = [], 0.0, object()
        for device in devices:
            width = self._right(device) - self._left(device) + DEVICE_GAP
            if device.body != body or run + width > TAP_RUN:
                if items and device.body != body and kind == "pmos":
                    items.append(self.tap(tap, height, body))
                items.append(self.tap(tap, height, device.body if kind == "pmos" else "AVSS"))
                run, body = 0.0, device.body
            items.append(device)
            run += width
        items.append(self.tap(tap, height, body if kind == "pmos" else "AVSS"))
        return items

    def draw(self):
        for kind, items, base, height, gate_channel, pad_channel in self.placed:
            for device in items:
                self.top.insert(pya.DCellInstArray(device.cell.cell_index(), pya.DTrans(device.x, base)))
                for pin in device.pins:
                    if pin.role == "gate":
                        self.gate_contact(device, pin, base, gate_channel)
                    else:
                        self.pad(device, pin, base, pad_channel)
            self._wells(kind, items, base, height)
        for device in self.resistors:
            self.top.insert(pya.DCellInstArray(device.cell.cell_index(), pya.DTrans(device.x, self.column_base)))
            for pin in device.pins:
                x, y = device.x + pin.x, self.column_base + pin.y
                self.via("Metal1", "Metal2", x, y)
                self._stub(self.channels[0], pin.net, x, y)

    def pad(self, device, pin, base, channel):
        """Take a source, drain or tap up to its track; a strip gets a Metal1 pad above the device."""
        x = device.x + pin.x
        if pin.role == "pad":
            self.box("Metal1", x - 0.145, base + pin.y - 0.1, x + 0.145, base + pin.top + 0.55)
            y = base + pin.top + 0.4
        else:
            y = base + pin.y
        self.via("Metal1", "Metal2", x, y)
        self._stub(channel, pin.net, x, y)

    def gate_contact(self, device, pin, base, channel):
        """Join the fingers by a poly strap below the device, contact it and take it down to its track."""
        strap_low, strap_high = base - 0.61, base - 0.31
        centres = [device.x + round((left + right) / 2, 3) for left, right in pin.gates]
        for (left, right), centre in zip(pin.gates, centres):
            self.box("GatPoly", device.x + left, strap_high, device.x + right, base)
            self.via("GatPoly", "Metal1", centre, base - 0.46)
        self.box("GatPoly", centres[0] - 0.15, strap_low, centres[-1] + 0.15, strap_high)

        # widen the Metal1 to 0.32 um, because over one contact 0.29 um falls short of M1.d
        self.box("Metal1", centres[0] - 0.16, strap_low, centres[-1] + 0.16, strap_high)

        middle = centres[len(centres) // 2]
        self.via("Metal1", "Metal2", middle, base - 0.46)
        self._stub(channel, pin.net, middle, base - 0.46)

    def _stub(self, channel, net, x, y):
        track = channel["tracks"][net]
        self.box("Metal2", x - 0.1, min(y, track) - 0.1, x + 0.1, max(y, track) + 0.1)
        self.via("Metal2", "Metal3", x, track)
        channel["stubs"].setdefault(net, []).append(x)

    def _wells(self, kind, items, base, height):
        """Join each run of PMOS devices and taps that share a body into one n-well."""
        if kind != "pmos":
            return
        runs = []
        for device in items:
            left, right = device.x + self._left(device), device.x + self._right(device)
            if runs and runs[-1][0] == device.body:
                runs[-1][2] = right
            else:
                runs.append([device.body, left, right])
        for _, left, right in runs:
            self.box("NWell", left - 0.31, base - 0.31, right + 0.31, base + max(height, 1.0) + 0.31)

    def trunks(self):
        """Give a Metal4 trunk right of the rows to every port and every net in more than one channel."""
        seen = {}
        for index, channel in enumerate(self.channels):
            for net in channel["stubs"]:
                seen.setdefault(net, set()).add(index)
        trunked = [net for net in sorted(seen) if len(seen[net]) > 1 or net in PORTS]
        self.trunk_x = {net: self.trunk_left + TRUNK_PITCH * index for index, net in enumerate(trunked)}

    def capacitor(self, top_plate, bottom_plate):
        """Put the MIM over the trunks: the bottom plate drops onto its trunk, the top plate leaves past the edge."""
        cell = self.pcell("cmim", {"w": "26u", "l": "26u"})
        x, y = self.trunk_x[top_plate] - 2.0, self.height - 30.0
        self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
        self.via("Metal4", "Metal5", self.trunk_x[bottom_plate], y + 13.0)
        island = y + 26.6 + 1.0 + 0.31
        self.via("Metal4", "TopMetal1", self.trunk_x[top_plate], island)
        self.box("TopMetal1", self.trunk_x[top_plate] - 0.82, y + 24.0, self.trunk_x[top_plate] + 0.82, island)
        self.extra_trunk[top_plate] = [island]
        self.extra_trunk[bottom_plate] = [y + 13.0]

    def route(self):
        """Run each track from its stubs to its trunk, and each trunk over its tracks."""
        spans = {}
        for channel in self.channels:
            for net, xs in channel["stubs"].items():
                y = channel["tracks"][net]
                ends = xs + ([self.trunk_x[net]] if net in self.trunk_x else [])
                self.box("Metal3", min(ends) - 0.145, y - 0.1, max(ends) + 0.145, y + 0.1)
                if net in self.trunk_x:
                    self.via("Metal3", "Metal4", self.trunk_x[net], y)
                    spans.setdefault(net, []).append(y)
        for net, reach in self.extra_trunk.items():
            spans.setdefault(net, []).extend(reach)
        self.trunk_top = {}
        for net, x in self.trunk_x.items():
            low, high = min(spans[net]), max(spans[net])
            if net in PORTS:
                high = max(high, self.height + 1.0)
            self.box("Metal4", x - 0.1, low - 0.1, x + 0.1, high + 0.1)
            self.trunk_top[net] = high

    def label(self):
        """Put a pin shape and a text on every port's trunk, and a text on every probed net's."""
        for net in PORTS:
            x, y = self.trunk_x[net], self.trunk_top[net]
            self.top.shapes(self.layer("Metal4", 2)).insert(pya.DBox(x - 0.1, y - 0.9, x + 0.1, y + 0.1))
            self.top.shapes(self.layer("Metal4", 25)).insert(pya.DText(net, x, y - 0.4))

        # name the probed inner nets
        for net, name in PROBES.items():
            x, y = self.trunk_x[net], self.trunk_top[net]
            self.top.shapes(self.layer("Metal4", 25)).insert(pya.DText(name, x, y - 0.4))


def matched_rows(core, kind, first, second, nets, rail, per_row=FINGERS_PER_ROW):
    """Interleave two matched devices finger by finger, a dummy at each end of every row."""
    order = []
    for index in range(max(MATCHED[first][0], MATCHED[second][0])):
        order += [name for name in (first, second) if index < MATCHED[name][0]]
    rows = [order[start:start + per_row] for start in range(0, len(order), per_row)]
    _, width, length = MATCHED[first]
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
        core.row(kind, devices)


def floorplan(core):
    nmos = lambda w, l, ng, d, g, s, name="": core.mos("nmos", w, l, ng, d, g, s, "AVSS", name)  # noqa: E731
    pmos = lambda w, l, ng, d, g, s, b="AVDD", name="": core.mos("pmos", w, l, ng, d, g, s, b, name)  # noqa: E731

    # neuron and divider matched pairs
    # The 30 um fingers of M4 and M6 go two a row, so the two mirrored rows keep the core's width.
    matched_rows(core, "nmos", "M4", "M6", {"M4": ("VOUT", "GN"), "M6": ("VB", "G6")}, "AVSS", per_row=2)

    # neuron and divider switches
    core.row("nmos", [
        nmos(0.15, 0.2, 1, "M2N1", "GN", "VOUT"), nmos(0.15, 0.2, 1, "M2N2", "GN", "M2N1"),
        nmos(0.15, 0.2, 1, "M2N3", "GN", "M2N2"), nmos(0.15, 0.2, 1, "M2N4", "GN", "M2N3"),
        nmos(0.15, 0.2, 1, "AVDD", "GN", "M2N4"),
        nmos(0.5, 0.13, 1, "GN", "PDB", "VB"), nmos(0.5, 0.13, 1, "GP", "PDB", "VB"),
        nmos(0.3, 0.3, 1, "GN", "PDI", "AVSS"), nmos(2, 0.2, 1, "VOUT", "CLAMP", "AVSS"),
        nmos(0.5, 0.13, 1, "G5", "PDB", "VB"), nmos(0.5, 0.13, 1, "G6", "PDB", "VB"),
        nmos(0.3, 0.3, 1, "G6", "PDI", "AVSS"),
    ])
    core.row("pmos", [
        pmos(0.29, 0.3, 1, "AVSS", "GP", "VOUT"), pmos(4, 0.2, 1, "RTOP", "PDI", "AVDD"),
        pmos(0.5, 0.13, 1, "GN", "PDI", "VB"), pmos(0.5, 0.13, 1, "GP", "PDI", "VB"),
        pmos(0.3, 0.3, 1, "GP", "PDB", "AVDD"),
        pmos(0.5, 0.13, 1, "G5", "PDI", "VB"), pmos(0.5, 0.13, 1, "G6", "PDI", "VB"),
        pmos(0.3, 0.3, 1, "G5", "PDB", "AVDD"),
    ])
    matched_rows(core, "pmos", "M3", "M5", {"M3": ("VOUT", "GP"), "M5": ("VB", "G5")}, "AVDD")

    # buffer: small NMOS
    core.row("nmos", [
        nmos(1, 2, 1, "tail", "VBQ", "tailsw"), nmos(2, 0.13, 1, "tailsw", "PDB", "AVSS"),
        nmos(1, 2, 1, "FGP", "VBQ", "battsnk"), nmos(1, 2, 1, "battsnk", "VBQ", "battsw2"),
        nmos(2, 0.13, 1, "battsw2", "PDB", "AVSS"),
        nmos(2, 4, 1, "gdiode", "gdiode", "AVSS"), nmos(2, 4, 1, "GC", "gdiode", "AVSS"),
        nmos(1, 0.13, 1, "AOUT", "PDI", "AVSS"), nmos(1, 0.13, 1, "DN", "PDI", "AVSS"),
        nmos(1, 0.13, 1, "GC", "PDI", "AVSS"),
    ])

    # buffer: input pair, class-AB replica and NMOS follower
    core.row("nmos", [
        nmos(10, 4, 1, "load", "VREFS", "tail"), nmos(10, 4, 1, "AOUT", "SUM", "tail"),
        nmos(10, 4, 1, "AOUT", "SUM", "tail"), nmos(10, 4, 1, "load", "VREFS", "tail"),
        nmos(20, 0.5, 2, "DP", "AOUT", "SUM"), nmos(120, 0.5, 12, "AOUT", "AOUT", "midn"),
    ])

    # buffer: lower mirror, diode and output lines interleaved
    lower = [nmos(16, 2, 2, "DN", "VBQ", "DNB")]
    for _ in range(4):
        lower += [nmos(8, 4, 2, "DNB", "DN", "AVSS"), nmos(8, 4, 2, "OUTB", "DN", "AVSS")]
    core.row("nmos", lower)
    core.row("nmos", [nmos(8, 3, 2, "VOUT", "GC", "OUTB") for _ in range(4)])

    # buffer: small PMOS
    core.row("pmos", [
        pmos(2, 0.5, 1, "loadsup", "PDI", "AVDD"), pmos(2, 4, 1, "load", "load", "loadsup"),
        pmos(2, 4, 1, "AOUT", "load", "loadsup"),
        pmos(2, 0.13, 1, "battsw", "PDI", "AVDD"), pmos(2, 2, 1, "battsrc", "VBA", "battsw"),
        pmos(2, 2, 1, "AOUT", "VBA", "battsrc"),
        pmos(2, 0.13, 1, "gtailsw", "PDI", "AVDD"), pmos(2, 2, 1, "gtail", "VBA", "gtailsw"),
        pmos(5, 0.5, 1, "gdiode", "DNB", "gtail"), pmos(5, 0.5, 1, "GC", "OUTB", "gtail"),
        pmos(1, 0.13, 1, "FGP", "PDB", "AVDD"), pmos(1, 0.13, 1, "DP", "PDB", "AVDD"),
    ])

    # buffer: PMOS followers in the SUM well, replica in the mid well
    core.row("pmos", [pmos(160, 0.3, 16, "DN", "FGP", "SUM", "SUM") for _ in range(4)] + [
        pmos(20, 0.5, 2, "mid", "PDI", "midn", "mid"), pmos(80, 0.3, 8, "FGP", "FGP", "mid", "mid"),
    ])

    # buffer: upper mirror, diode and output lines interleaved
    diode = lambda: pmos(40, 4, 4, "DP", "DP", "AVDD")  # noqa: E731
    output = lambda: pmos(40, 4, 4, "VOUT", "DP", "AVDD")  # noqa: E731
    core.row("pmos", [diode(), output(), diode(), output()])
    core.row("pmos", [output(), diode(), output(), diode()])

    # buffer: minimum-current sink, its mirror pair in common centroid between dummies
    sink = lambda: nmos(4, 16, 1, "floorsink", "floormid", "floorsw4")  # noqa: E731
    sink_diode = lambda: nmos(4, 16, 1, "floormid", "floormid", "floorsw3")  # noqa: E731
    core.row("nmos", [
        nmos(4, 16, 1, "AVSS", "AVSS", "AVSS"), sink_diode(), sink(), sink(), sink_diode(),
        nmos(4, 16, 1, "AVSS", "AVSS", "AVSS"),
        nmos(4, 2, 1, "floorcas", "floorcas", "floormid"), nmos(4, 2, 1, "DP", "floorcas", "floorsink"),
        nmos(2, 0.13, 1, "floorsw3", "PDB", "AVSS"), nmos(2, 0.13, 1, "floorsw4", "PDB", "AVSS"),
        nmos(1, 0.13, 1, "floorcas", "PDI", "AVSS"),
    ])

    # buffer: minimum-current sources, a matched pair between dummies
    core.row("pmos", [
        pmos(4, 6, 1, "AVDD", "AVDD", "AVDD"), pmos(4, 6, 1, "floorcas", "VBA", "floorsw1"),
        pmos(4, 6, 1, "DN", "VBA", "floorsw2"), pmos(4, 6, 1, "AVDD", "AVDD", "AVDD"),
        pmos(2, 0.13, 1, "floorsw1", "PDI", "AVDD"), pmos(2, 0.13, 1, "floorsw2", "PDI", "AVDD"),
    ])

    # slope resistors between dummies
    core.rhigh(0.5, 100, 1, "AVSS", "AVSS")
    core.rhigh(0.5, 100, 1, "RTOP", "VOUT")
    core.rhigh(0.5, 100, 1, "VOUT", "AVSS")
    core.rhigh(0.5, 100, 1, "AVSS", "AVSS")


def build(path):
    core = Core()
    print("core: placing devices")
    floorplan(core)
    core.place()
    core.resistor_column()

    print("core: drawing and routing")
    core.draw()
    core.trunks()
    core.capacitor("AOUT", "AVSS")
    core.route()
    core.label()

    core.layout.write(path)
    box = core.top.dbbox()
    print(f"core: wrote {path}, {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Draw the core from the kit's PCells.")
    parser.add_argument("-o", "--output", default="build/layout/core.gds")
    arguments = parser.parse_args()
    os.makedirs(os.path.dirname(arguments.output) or ".", exist_ok=True)
    build(arguments.output)
