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
    "M3": (8, 0.9125, 10.0),
    "M5": (8, 0.9125, 10.0),
    "M4": (1, 0.75, 10.0),
    "M6": (1, 0.75, 10.0),
}

# routing pitches in um
TRACK_PITCH = 0.5
TRUNK_PITCH = 0.6
DEVICE_GAP = 0.7
WELL_GAP = 2.5
TAP_RUN = 30.0
FINGERS_PER_ROW = 8

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0), "NWell": (31, 0),
}
PORTS = ["SUM", "VOUT", "CLAMP", "VREFS", "VBA", "VBQ", "PDI", "PDB", "AVDD", "AVSS"]


class Device:
    """One placed item of a row: a MOS, a tap or a resistor."""

    def __init__(self, kind, params, pins, body=None, name=""):
        self.kind, self.params, self.pins, self.body, self.name = kind, params, pins, body, name
        self.cell = None
        self.x = 0.0


class Core:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("core")
        self.rows = []
        self.columns = []
        self.vias = {}
        self.extra_trunk = {}

    # drawing helpers

    def layer(self, name, purpose=0):
        number, _ = LAYERS[name]
        return self.layout.layer(number, purpose)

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
            self.vias[key] = self.pcell("via_stack", {"b_layer": bottom, "t_layer": top, "vn_columns": 1, "vn_rows": 1})
        self.top.insert(pya.DCellInstArray(self.vias[key].cell_index(), pya.DTrans(x, y)))

    # devices

    def mos(self, kind, w, l, ng, drain, gate, source, body, name=""):
        """A MOS with its gate strap below and a Metal1 pad above every source and drain strip."""
        params = {"w": f"{w:.4f}u", "l": f"{l:.4f}u", "ng": str(ng)}
        cell = self.pcell(kind, params)
        active = self.shapes_of(cell, 1, 0)
        top = max(box[3] for box in active)
        gates = sorted({(box[0], box[2]) for box in self.shapes_of(cell, 5, 0)})
        strips = sorted({(box[0], box[2], box[3]) for box in self.shapes_of(cell, 8, 0)})
        pins = []
        for index, (left, right, strip_top) in enumerate(strips):
            centre = round((left + right) / 2, 3)
            pins.append(("pad", centre, strip_top, top, source if index % 2 == 0 else drain))
        centres = [round((left + right) / 2, 3) for left, right in gates]
        pins.append(("gate", centres, gates, 0.0, gate))
        return Device(kind, params, pins, body, name)._with(cell)

    def tap(self, kind, height, net):
        length = max(height, 1.0)
        cell = self.pcell(kind, {"w": "1u", "l": f"{length:.3f}u"})
        return Device(kind, None, [("tap", 0.5, length - 0.3, length, net)], net if kind == "ntap1" else None)._with(cell)

    def rhigh(self, w, l, bends, first, second):
        cell = self.pcell("rhigh", {"w": f"{w}u", "l": f"{l}u", "b": str(bends)})
        pads = self.shapes_of(cell, 8, 2)
        pins = [("resistor", round((box[0] + box[2]) / 2, 3), round((box[1] + box[3]) / 2, 3), 0.0, net)
                for box, net in zip(pads, (first, second))]
        return Device("rhigh", None, pins)._with(cell)

    # floorplan

    def row(self, kind, devices):
        """A row of one device type, with taps and wells put in where they are needed."""
        self.rows.append((kind, devices))

    def place(self):
        """Place rows bottom up, each between its gate channel and its pad channel."""
        self.channels = []
        y = 0.0
        self.row_right = 0.0
        for kind, devices in self.rows:
            height = max(self._top(device) for device in devices)
            items = self._with_taps(kind, devices, height)
            x = 0.0
            previous = None
            for device in items:
                if previous is not None:
                    x += WELL_GAP if (kind == "pmos" and device.body != previous.body) else DEVICE_GAP
                device.x = x - self._left(device)
                x = device.x + self._right(device)
                previous = device
            self.row_right = max(self.row_right, x)
            gate_nets = sorted({pin[4] for device in items for pin in device.pins if pin[0] == "gate"})
            pad_nets = sorted({pin[4] for device in items for pin in device.pins if pin[0] in ("pad", "tap")})
            gate_channel = self._channel(y, gate_nets)
            base = gate_channel["top"] + 1.0
            pad_channel = self._channel(base + height + 1.0, pad_nets)
            self.channels += [gate_channel, pad_channel]
            self.placed = getattr(self, "placed", []) + [(kind, items, base, height, gate_channel, pad_channel)]
            y = pad_channel["top"] + 0.5
        self.height = y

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
                    self._pin(device, pin, base, gate_channel, pad_channel)
            self._wells(kind, items, base, height)
        for device, base in self.columns:
            self.top.insert(pya.DCellInstArray(device.cell.cell_index(), pya.DTrans(device.x, base)))
            for _, x, y, _, net in device.pins:
                self.via("Metal1", "Metal2", device.x + x, base + y)
                self._stub(self.channels[0], net, device.x + x, base + y)

    def _pin(self, device, pin, base, gate_channel, pad_channel):
        role = pin[0]
        if role == "pad":
            _, x, strip_top, top, net = pin
            x += device.x
            self.box("Metal1", x - 0.145, base + strip_top - 0.1, x + 0.145, base + top + 0.55)
            self.via("Metal1", "Metal2", x, base + top + 0.4)
            self._stub(pad_channel, net, x, base + top + 0.4)
        elif role == "tap":
            _, x, y, _, net = pin
            self.via("Metal1", "Metal2", device.x + x, base + y)
            self._stub(pad_channel, net, device.x + x, base + y)
        elif role == "gate":
            _, centres, gates, _, net = pin
            strap_low, strap_high = base - 0.61, base - 0.31
            for (left, right), centre in zip(gates, centres):
                self.box("GatPoly", device.x + left, strap_high, device.x + right, base)
                self.via("GatPoly", "Metal1", device.x + centre, base - 0.46)
            first, last = device.x + centres[0], device.x + centres[-1]
            self.box("GatPoly", first - 0.15, strap_low, last + 0.15, strap_high)
            self.box("Metal1", first - 0.16, strap_low, last + 0.16, strap_high)
            middle = device.x + centres[len(centres) // 2]
            self.via("Metal1", "Metal2", middle, base - 0.46)
            self._stub(gate_channel, net, middle, base - 0.46)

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
        """Give every net that leaves its channel a Metal4 trunk right of the rows."""
        seen = {}
        for index, channel in enumerate(self.channels):
            for net in channel["stubs"]:
                seen.setdefault(net, set()).add(index)
        trunked = [net for net in sorted(seen) if len(seen[net]) > 1 or net in PORTS]
        self.trunk_x = {net: self.trunk_left + TRUNK_PITCH * index for index, net in enumerate(trunked)}

    def capacitor(self, top_plate, bottom_plate):
        """Put the MIM over the trunks, the bottom plate on its trunk and the top plate out past the edge."""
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
        """Run each net's tracks to its trunk."""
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
        for net in PORTS:
            if net not in self.trunk_x:
                continue
            x, y = self.trunk_x[net], self.trunk_top[net]
            self.top.shapes(self.layer("Metal4", 2)).insert(pya.DBox(x - 0.1, y - 0.9, x + 0.1, y + 0.1))
            self.top.shapes(self.layer("Metal4", 25)).insert(pya.DText(net, x, y - 0.4))


def _with(self, cell):
    self.cell = cell
    return self


Device._with = _with


def matched_rows(core, kind, first, second, nets, rail):
    """Interleave two matched devices finger by finger, a dummy at each end of every row."""
    count, width, length = MATCHED[first]
    other = MATCHED[second]
    if other != (count, width, length):
        raise ValueError(f"{first} and {second} must have equal fingers and sizes")
    order = [first, second] * count
    rows = [order[start:start + FINGERS_PER_ROW] for start in range(0, len(order), FINGERS_PER_ROW)]
    for number, names in enumerate(rows):
        if number % 2:
            names = [second if name == first else first for name in names]
        devices = [core.mos(kind, width, length, 1, rail, rail, rail, rail, "dummy")]
        for name in names:
            drain, gate = nets[name]
            devices.append(core.mos(kind, width, length, 1, drain, gate, rail, rail, name))
        devices.append(core.mos(kind, width, length, 1, rail, rail, rail, rail, "dummy"))
        core.row(kind, devices)


def floorplan(core):
    nmos = lambda w, l, ng, d, g, s, name="": core.mos("nmos", w, l, ng, d, g, s, "AVSS", name)  # noqa: E731
    pmos = lambda w, l, ng, d, g, s, b="AVDD", name="": core.mos("pmos", w, l, ng, d, g, s, b, name)  # noqa: E731

    # neuron and divider matched pairs
    matched_rows(core, "nmos", "M4", "M6", {"M4": ("VOUT", "GN"), "M6": ("VB", "G6")}, "AVSS")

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
        nmos(1, 2, 1, "gdiode", "gdiode", "AVSS"), nmos(1, 2, 1, "GC", "gdiode", "AVSS"),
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
        lower += [nmos(4, 2, 2, "DNB", "DN", "AVSS"), nmos(4, 2, 2, "OUTB", "DN", "AVSS")]
    core.row("nmos", lower)
    core.row("nmos", [nmos(16, 2, 2, "VOUT", "GC", "OUTB") for _ in range(4)])

    # buffer: small PMOS
    core.row("pmos", [
        pmos(2, 0.5, 1, "loadsup", "PDI", "AVDD"), pmos(2, 4, 1, "load", "load", "loadsup"),
        pmos(2, 4, 1, "AOUT", "load", "loadsup"),
        pmos(2, 0.13, 1, "battsw", "PDI", "AVDD"), pmos(2, 2, 1, "battsrc", "VBA", "battsw"),
        pmos(2, 2, 1, "AOUT", "VBA", "battsrc"),
        pmos(2, 0.13, 1, "gtailsw", "PDI", "AVDD"), pmos(2, 2, 1, "gtail", "VBA", "gtailsw"),
        pmos(10, 1, 1, "gdiode", "DNB", "gtail"), pmos(10, 1, 1, "GC", "OUTB", "gtail"),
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

    # slope resistors beside the rows
    core.resistors = [
        core.rhigh(0.5, 111, 1, "AVSS", "AVSS"),
        core.rhigh(0.5, 111, 1, "RTOP", "VOUT"),
        core.rhigh(0.5, 111, 1, "VOUT", "AVSS"),
        core.rhigh(0.5, 111, 1, "AVSS", "AVSS"),
    ]


def build(path):
    core = Core()
    print("core: placing devices")
    floorplan(core)
    core.place()

    # column of resistors right of the trunks
    nets = set()
    for channel in core.channels:
        nets |= set(channel["tracks"])
    core.trunk_left = core.row_right + 2.0
    trunk_right = core.trunk_left + TRUNK_PITCH * (len(nets) + 2)
    x = trunk_right + 2.0
    base = core.channels[0]["top"] + 1.0
    bottom = core.channels[0]
    resistor_nets = sorted({pin[4] for device in core.resistors for pin in device.pins} - set(bottom["tracks"]))
    for net in resistor_nets:
        bottom["tracks"][net] = bottom["bottom"] - 0.4 - TRACK_PITCH * (1 + resistor_nets.index(net))
    for device in core.resistors:
        device.x = x + 0.2
        core.columns.append((device, base + 0.61))
        x += 1.58 + 1.0

    print("core: drawing")
    core.draw()
    core.trunks()
    core.capacitor("AOUT", "AVSS")
    core.route()
    core.label()
    core.layout.write(path)
    box = core.top.dbbox()
    print(f"core: wrote {path}, {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-o", "--output", default="build/layout/core.gds")
    arguments = parser.parse_args()
    os.makedirs(os.path.dirname(arguments.output) or ".", exist_ok=True)
    build(arguments.output)
