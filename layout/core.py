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

# pitches and gaps in um
# Devices sit 0.7 um apart: each pmos PCell draws pSD 0.18 um past its Activ, and a
# 0.6 um gap left a notch under the 0.31 um of pSD.b.
TRACK_PITCH = 0.42
TRUNK_PITCH = 0.6
DEVICE_GAP = 0.7
WELL_GAP = 2.5
SIDE_GAP = 1.5
ROW_SPACE = 1.4
TAP_RUN = 30.0

LAYERS = {"GatPoly": 5, "Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "TopMetal1": 126, "NWell": 31}
PORTS = ["SUM", "VOUT", "CLAMP", "VREFS", "VBA", "VBQ", "TRIM2", "TRIM1", "TRIM0", "PDI", "PDB", "AVDD", "AVSS"]

# inner nets that the benches probe, by their names in the extracted netlist
# A text without a pin shape names the net, so a probe still finds it when a faulty layout fails to match.
PROBES = {"AOUT": "xbuffer_aout", "FGP": "xbuffer_xstage_gp", "VB": "vb"}

# the compensation MIM's top and bottom plates
CAPACITOR = ("AOUT", "AVSS")


class Pin:
    def __init__(self, role, net, x, y, top=0.0, gates=()):
        self.role, self.net, self.x, self.y, self.top, self.gates = role, net, x, y, top, gates


class Device:
    def __init__(self, kind, cell, pins, well=None, name=""):
        self.kind, self.cell, self.pins, self.well, self.name = kind, cell, pins, well, name
        self.x = 0.0


class Row:
    def __init__(self, left, right):
        self.left, self.right = left, right
        self.items = []
        self.groups = []


class Core:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("core")
        self.rows = []
        self.column = []
        self.foot = None
        self.channels = []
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
        return Device(kind, cell, pins, (kind, body if kind == "pmos" else "AVSS"), name)

    def tap(self, well, height):
        kind, net = well
        length = max(height, 1.0)
        cell = self.pcell("ntap1" if kind == "pmos" else "ptap1", {"w": "1u", "l": f"{length:.3f}u"})
        return Device("tap", cell, [Pin("tap", net, 0.5, length - 0.3)], well)

    def rppd(self, bends, first, second):
        """A slope segment: its pins in order from the foot's left, and its legs' span."""
        width, length = SLOPE_LEG
        cell = self.pcell("rppd", {"w": f"{width}u", "l": f"{length}u", "b": str(bends)})
        pads = sorted(self.shapes_of(cell, 8, 2), key=lambda box: (box[1], box[0]))
        pins = [Pin("resistor", net, round((box[0] + box[2]) / 2, 3), round((box[1] + box[3]) / 2, 3))
                for box, net in zip(pads, (first, second))]
        legs = self.shapes_of(cell, 128, 0)
        device = Device("rppd", cell, pins)
        device.span = (min(box[0] for box in legs), max(box[2] for box in legs))
        return device

    # floorplan

    def row(self, left, right=()):
        """A row: its left half from the left edge, its right half against the right edge."""
        self.rows.append(Row(list(left), list(right)))
        return len(self.rows) - 1

    def slope_column(self, foot):
        """Stand the slope segments on the foot row's channel, each upper segment beside its lower twin.

        The switched segments come last, over their switches at the right of the foot row, and a dummy
        closes the right end. The divider gap stands first, in the same legs, and closes the left end
        in place of a dummy, because only its total and not its tap has to match. Every row after the
        foot stands left of the column."""
        self.foot = foot
        dummy = lambda: self.rppd(1, "AVSS", "AVSS")  # noqa: E731
        self.column = [self.rppd(bends, *pins) for bends, pins in GAP]
        for bends, upper, lower in reversed(SLOPE):
            self.column += [self.rppd(bends, *upper), self.rppd(bends, *lower)]
        self.column.append(dummy())

    def place(self):
        """Line up the rows, then give every net its trunk and its tracks, and stack the rows."""
        for row in self.rows:
            row.left_items = self._with_taps(row.left)
            row.right_items = self._with_taps(row.right)
            row.left_width = self._line_up(row.left_items, 0.0)
            row.right_width = self._line_up(row.right_items, 0.0)
            row.height = max(self._top(device) for device in row.left + row.right)

        # line up the column, its segments' SalBlocks 0.42 um apart
        x = 0.0
        for device in self.column:
            device.x = x - device.span[0]
            x = device.x + device.span[1] + 0.82
        column_width = x - 0.82 + 0.4

        # the core's width: the widest row, or the rows beside the column and the column
        width = 0.0
        for index, row in enumerate(self.rows):
            if row.right_items:
                width = max(width, row.left_width + SIDE_GAP + row.right_width)
            else:
                width = max(width, row.left_width)
            if self.column and index > self.foot:
                if row.right:
                    raise RuntimeError("a row beside the slope column has a right half")
                width = max(width, row.left_width + SIDE_GAP + column_width)
        self.width = width
        self.column_left = width - column_width
        for device in self.column:
            device.x += self.column_left + 0.2
        for row in self.rows:
            for device in row.right_items:
                device.x += width - row.right_width
            row.items = row.left_items + row.right_items

        # gather the stubs, then the trunks, then the tracks
        for index, row in enumerate(self.rows):
            self._gather(index, row)
        self.trunks()
        self._stack()

    def _line_up(self, items, x):
        previous = None
        for device in items:
            if previous is not None:
                x += WELL_GAP if device.well != previous.well else DEVICE_GAP
            device.x = x - self._left(device)
            x = device.x + self._right(device)
            previous = device
        return x

    def _top(self, device):
        return max(box[3] for box in self.shapes_of(device.cell, 1, 0)) if device.kind in ("nmos", "pmos") else 0.3

    def _left(self, device):
        return min(box[0] for box in self.shapes_of(device.cell, 1, 0))

    def _right(self, device):
        return max(box[2] for box in self.shapes_of(device.cell, 1, 0))

    def _with_taps(self, devices):
        """Open every well and substrate run with a tap, add one each TAP_RUN, and close a long run with one."""
        if not devices:
            return []
        height = max(self._top(device) for device in devices)
        items, run, well = [], 0.0, None
        for device in devices:
            width = self._right(device) - self._left(device) + DEVICE_GAP
            if device.well != well or run + width > TAP_RUN:
                if well is not None and device.well != well and run > TAP_RUN / 2:
                    items.append(self.tap(well, height))
                well = device.well
                items.append(self.tap(well, height))
                run = 0.0
            items.append(device)
            run += width
        items.append(self.tap(well, height))
        return items

    def _gather(self, index, row):
        """Note each gate and each run of joined pads against its channel."""
        gate_channel = {"stubs": {}, "tracks": {}}
        pad_channel = {"stubs": {}, "tracks": {}}
        self.channels += [gate_channel, pad_channel]
        row.gate_channel, row.pad_channel = gate_channel, pad_channel

        pads = []
        for device in row.items:
            for pin in device.pins:
                if pin.role == "gate":
                    centres = [device.x + round((left + right) / 2, 3) for left, right in pin.gates]
                    gate_channel["stubs"].setdefault(pin.net, []).append(centres[len(centres) // 2])
                else:
                    pads.append((device.x + pin.x, pin, device))

        # join neighbouring pads of one net on Metal1 above the devices
        pads.sort(key=lambda pad: pad[0])
        for x, pin, device in pads:
            group = row.groups[-1] if row.groups else None
            if group and pin.role == "pad" and group["role"] == "pad" and group["net"] == pin.net:
                group["pads"].append((x, pin, device))
            else:
                row.groups.append({"net": pin.net, "role": pin.role, "pads": [(x, pin, device)]})
        for group in row.groups:
            pad_channel["stubs"].setdefault(group["net"], []).append(group["pads"][0][0])

        # the column's pins drop on Metal4 onto the foot row's channel
        if index == self.foot:
            for device in self.column:
                for pin in device.pins:
                    pad_channel["stubs"].setdefault(pin.net, []).append(device.x + pin.x)

    def trunks(self):
        """Give a Metal4 trunk to every port, every probed net and every net in more than one channel."""
        seen, stubs = {}, {}
        for index, channel in enumerate(self.channels):
            for net, found in channel["stubs"].items():
                seen.setdefault(net, set()).add(index)
                stubs.setdefault(net, []).extend(found)
        trunked = [net for net in sorted(seen) if len(seen[net]) > 1 or net in PORTS or net in PROBES]

        # put each trunk on the free slot nearest its stubs' mean
        # Ports and trunks that reach the column's channel stay left of the column's Metal4, and the
        # MIM's bottom plate trunk goes beside its top plate's.
        high = len(self.channels) if not self.column else 2 * self.foot + 1
        reaching = {net for net in trunked if net in PORTS or max(seen[net]) >= high}
        limit = self.column_left - 1.0 if self.column else self.width
        order = sorted((net for net in trunked if net != CAPACITOR[1]), key=lambda net: (net not in reaching, net))
        order.insert(order.index(CAPACITOR[0]) + 1, CAPACITOR[1])
        self.trunk_x, taken = {}, set()
        for net in order:
            wanted = sum(stubs[net]) / len(stubs[net])
            if net == CAPACITOR[1]:
                wanted = self.trunk_x[CAPACITOR[0]]
            right = limit if net in reaching else self.width
            slot = min((slot for slot in range(int((right - 0.5) / TRUNK_PITCH) + 1) if slot not in taken),
                       key=lambda slot: abs(0.5 + slot * TRUNK_PITCH - wanted))
            taken.add(slot)
            self.trunk_x[net] = 0.5 + slot * TRUNK_PITCH

        # a net on one run of joined pads in one channel needs no track
        for channel in self.channels:
            for net in list(channel["stubs"]):
                if net not in self.trunk_x and len(channel["stubs"][net]) < 2:
                    del channel["stubs"][net]

    def _tracks(self, channel):
        """Share tracks between nets whose spans do not meet, from the left."""
        ends = []
        for net, stubs in sorted(channel["stubs"].items(), key=lambda item: self._span(item)[0]):
            left, right = self._span((net, stubs))
            for number, end in enumerate(ends):
                if end + 0.5 <= left:
                    ends[number] = right
                    channel["tracks"][net] = number
                    break
            else:
                channel["tracks"][net] = len(ends)
                ends.append(right)
        return len(ends)

    def _span(self, item):
        """A track's ends over its vias, at least 0.72 um apart for M3.d."""
        net, stubs = item
        xs = stubs + ([self.trunk_x[net]] if net in self.trunk_x else [])
        return min(xs) - 0.145, max(max(xs) + 0.145, min(xs) - 0.145 + 0.72)

    def _stack(self):
        """Stack the rows bottom up, each between its gate channel and its pad channel."""
        y, previous_top = 0.0, None
        for index, row in enumerate(self.rows):
            count = self._tracks(row.gate_channel)
            row.base = y + TRACK_PITCH * max(count - 1, 0) + 0.46
            if previous_top is not None:
                row.base = max(row.base, previous_top + ROW_SPACE)
            for net, number in row.gate_channel["tracks"].items():
                row.gate_channel["tracks"][net] = row.base - 0.46 - TRACK_PITCH * (count - 1 - number)

            count = self._tracks(row.pad_channel)
            first = row.base + row.height + 0.4
            for net, number in row.pad_channel["tracks"].items():
                row.pad_channel["tracks"][net] = first + TRACK_PITCH * number
            y = first + TRACK_PITCH * count
            previous_top = row.base + row.height
            if index == self.foot:
                self.column_base = y + 0.4
                self.column_top = self.column_base + max(device.cell.dbbox().top for device in self.column)
        self.height = max(y, self.column_top) if self.column else y

    # drawing

    def draw(self):
        for row in self.rows:
            for device in row.items:
                self.top.insert(pya.DCellInstArray(device.cell.cell_index(), pya.DTrans(device.x, row.base)))
                for pin in device.pins:
                    if pin.role == "gate":
                        self.gate_contact(device, pin, row.base, row.gate_channel)
            for group in row.groups:
                self.pads(group, row.base, row.pad_channel)
            self._wells(row)
        for device in self.column:
            self.top.insert(pya.DCellInstArray(device.cell.cell_index(), pya.DTrans(device.x, self.column_base)))
            channel = self.rows[self.foot].pad_channel
            for pin in device.pins:
                x, y = device.x + pin.x, self.column_base + pin.y
                track = channel["tracks"][pin.net]
                self.via("Metal1", "Metal4", x, y)
                self.via("Metal3", "Metal4", x, track)

                # pad the stack's Metal2 and Metal3 up the leg to their minimum areas
                self.box("Metal2", x - 0.145, y - 0.1, x + 0.145, y + 0.45)
                self.box("Metal3", x - 0.145, y - 0.1, x + 0.145, y + 0.45)
                self.box("Metal4", x - 0.1, min(track - 0.1, y - 0.65), x + 0.1, y + 0.1)

    def pads(self, group, base, channel):
        """Take a run of pads up on Metal1, join it above the devices and drop one via onto its track."""
        x, pin, device = group["pads"][0]
        if group["role"] == "tap":
            self.via("Metal1", "Metal2", x, base + pin.y)
            self._stub(channel, pin.net, x, base + pin.y)
            return
        top = max(pin.top for _, pin, _ in group["pads"])
        for x, pin, _ in group["pads"]:
            self.box("Metal1", x - 0.145, base + pin.y - 0.1, x + 0.145, base + top + 0.55)
        if len(group["pads"]) > 1:
            first, last = group["pads"][0][0], group["pads"][-1][0]
            self.box("Metal1", first - 0.145, base + top + 0.25, last + 0.145, base + top + 0.55)
        if group["net"] in channel["tracks"]:
            x = group["pads"][0][0]
            self.via("Metal1", "Metal2", x, base + top + 0.4)
            self._stub(channel, group["net"], x, base + top + 0.4)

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
        """Run Metal2 from a pin's via to its track, on past the via where it is too short for M2.d."""
        if net not in channel["tracks"]:
            return
        track = channel["tracks"][net]
        low, high = min(y, track) - 0.1, max(y, track) + 0.1
        if y >= track:
            high = max(high, low + 0.72)
        else:
            low = min(low, high - 0.72)
        self.box("Metal2", x - 0.1, low, x + 0.1, high)
        self.via("Metal2", "Metal3", x, track)

    def _wells(self, row):
        """Join each run of PMOS devices and taps that share a body into one n-well."""
        runs = []
        for device in row.items:
            left, right = device.x + self._left(device), device.x + self._right(device)
            if runs and runs[-1][0] == device.well and left - runs[-1][2] < WELL_GAP:
                runs[-1][2] = right
            else:
                runs.append([device.well, left, right])
        for (kind, _), left, right in runs:
            if kind == "pmos":
                self.box("NWell", left - 0.31, row.base - 0.31, right + 0.31, row.base + max(row.height, 1.0) + 0.31)

    def capacitor(self):
        """Put the MIM over its trunks: the bottom plate drops onto its trunk, the top plate leaves past the edge."""
        top_plate, bottom_plate = CAPACITOR
        cell = self.pcell("cmim", {"w": "26u", "l": "26u"})
        x = min(max(min(self.trunk_x[top_plate], self.trunk_x[bottom_plate]) - 2.0, 0.0), self.width - 26.6)
        y = self.height - 30.0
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
            for net, y in channel["tracks"].items():
                left, right = self._span((net, channel["stubs"][net]))
                self.box("Metal3", left, y - 0.1, right, y + 0.1)
                if net in self.trunk_x:
                    self.via("Metal3", "Metal4", self.trunk_x[net], y)
                    spans.setdefault(net, []).append(y)
        for net, reach in self.extra_trunk.items():
            spans.setdefault(net, []).extend(reach)
        self.trunk_top = {}
        for net, x in self.trunk_x.items():
            low, high = min(spans[net]), max(spans[net])

            # a trunk on one track still needs Metal4's minimum area
            high = max(high, low + 0.62)
            if net in PORTS:
                high = max(high, self.height)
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


def build(path):
    core = Core()
    print("core: placing devices")
    floorplan(core)
    core.place()

    print("core: drawing and routing")
    core.draw()
    core.capacitor()
    core.route()
    core.label()

    core.layout.write(path)
    box = core.top.dbbox()
    print(f"core: wrote {path}, {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Draw the core from the kit's PCells.")
    parser.add_argument("-o", "--output", default="build/layout/core.gds")
    arguments = parser.parse_args()
    os.makedirs(os.path.dirname(arguments.output) or ".", exist_ok=True)
    build(arguments.output)
