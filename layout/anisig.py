# anisig macro top

import argparse
import json
import os

import pya
from kit import Block

# layer numbers of the metals, and the pin and text purposes
METALS = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67, "TopMetal1": 126, "TopMetal2": 134}
LOWER = ("Metal1", "Metal2", "Metal3")
VIA3 = 49
PIN, TEXT = 2, 25

# The blocks' nBuLay reaches their edges, and NBL.b asks 1.5 um between two.
GAP = 1.6

# ribs on Metal5, spines on TopMetal1, in um
RIB_PITCH = 0.6
RIB_WIDTH = 0.2
SPINE_WIDTH = 1.64
SPINE_PITCH = 3.3
M5_SPACE = 0.21
TM1_SPACE = 1.64
KEEPOUT = {"Metal5": 1.0, "TopMetal1": TM1_SPACE + 0.06}

# room above the power gate for the ribs off its trunks, which its MIM covers
ROOM = 8.0

STDCELL_GDS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                           "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")


class Trunk:
    """A port's Metal4 line: its fixed coordinate, its span along the line, and where it may take a via."""

    def __init__(self, vertical, at, low, high, pads=()):
        self.vertical, self.at, self.low, self.high, self.pads = vertical, at, low, high, list(pads)


class Placed:
    def __init__(self, name, cell, trans, box):
        self.name, self.cell, self.trans, self.box = name, cell, trans, box
        self.trunks = {}


class Macro(Block):
    """The blocks, joined by ribs on Metal5 and spines on TopMetal1, with the pins on the edge."""

    def __init__(self):
        super().__init__("anisig", [])
        self.channel = self.layout.create_cell("channel")
        self.placed = {}
        self.m5 = []
        self.tm1 = []
        self.keepouts = {"Metal5": [], "TopMetal1": []}
        self.spines = {}
        self.pins = {}
        self.box = None

    # blocks

    def load(self, name, path, top=None):
        """Copy a block's GDS into the macro's layout."""
        source = pya.Layout()
        source.read(path)
        cell = source.cell(top or name)
        if cell is None:
            raise RuntimeError(f"{path}: no cell {top or name}")
        copy = self.layout.create_cell(name)
        copy.copy_tree(cell)
        return copy

    def place(self, name, cell, x, y, rotation=0, mirror=False, parent=None):
        """Place a cell, turned by rotation (0 or 270 degrees) and mirrored left to right if asked,
        with its box's lower left at x, y."""
        turn = {0: pya.DTrans.R0, 270: pya.DTrans.R270}[rotation]
        if mirror:
            turn = {0: pya.DTrans.M90, 270: pya.DTrans.M45}[rotation]
        box = cell.dbbox().transformed(pya.DTrans(turn, pya.DVector()))
        trans = pya.DTrans(turn, pya.DVector(x - box.left, y - box.bottom))
        (parent or self.channel).insert(pya.DCellInstArray(cell.cell_index(), trans))
        placed = Placed(name, cell, trans, cell.dbbox().transformed(trans))
        self.find_trunks(placed)
        for metal in self.keepouts:
            for shape in self.shapes_of_layer(cell, METALS[metal], 0):
                self.keepouts[metal].append(shape.transformed(trans).enlarged(KEEPOUT[metal], KEEPOUT[metal]))
        self.placed[name] = placed
        return placed

    def shapes_of_layer(self, cell, number, datatype):
        index = self.layout.find_layer(number, datatype)
        if index is None:
            return []
        found, boxes = cell.begin_shapes_rec(index), []
        while not found.at_end():
            boxes.append(found.shape().dbbox().transformed(found.dtrans()))
            found.next()
        return boxes

    def find_trunks(self, placed):
        """Each port's Metal4 trunk under its text in the block's top cell, with the block's Via3s on it."""
        cell, trans = placed.cell, placed.trans
        metal = self.layout.find_layer(METALS["Metal4"], 0)
        text = self.layout.find_layer(METALS["Metal4"], TEXT)
        if metal is None or text is None:
            return
        region = pya.Region(cell.begin_shapes_rec(metal)).merged()
        vias = [box.center() for box in self.shapes_of_layer(cell, VIA3, 0)]
        for shape in cell.shapes(text).each():
            if not shape.is_text():
                continue
            point = pya.Point(shape.text.x, shape.text.y)
            column = region & pya.Region(pya.Box(point.x - 50, -10**9, point.x + 50, 10**9))
            pieces = [polygon.bbox() for polygon in column.each() if polygon.bbox().contains(point)]
            if not pieces:
                raise RuntimeError(f"{cell.name}: text {shape.text.string} is not on a Metal4 trunk")
            local = pieces[0].to_dtype(self.layout.dbu)
            x = local.center().x
            pads = [via for via in vias if abs(via.x - x) < 0.01 and local.bottom <= via.y <= local.top]
            self.add_trunk(placed, shape.text.string, local, pads)

    def add_trunk(self, placed, port, local, pads=()):
        """Record a trunk given in the block's own coordinates, where every trunk runs up to its pin."""
        box = local.transformed(placed.trans)
        vertical = box.height() >= box.width()
        points = [placed.trans * pad for pad in pads]
        if vertical:
            placed.trunks[port] = Trunk(True, box.center().x, box.bottom, box.top, [p.y for p in points])
        else:
            placed.trunks[port] = Trunk(False, box.center().y, box.left, box.right, [p.x for p in points])
        return placed.trunks[port]

    def stub(self, cell, placed, port, x, y, length, jog=0.0):
        """A Metal1 pin's own vertical Metal4 trunk, up from a via stack on the pin by length.

        A jog moves the stack sideways on Metal2 first, where a pin lies under another's stub. The
        stack's Metal2 and Metal3 are padded to their minimum areas."""
        self.via_in(cell, "Metal1", "Metal2", x, y)
        x2 = x + jog
        cell.shapes(self.layer_of("Metal2")).insert(pya.DBox(min(x, x2) - 0.145, y - 0.13, max(x, x2) + 0.145, y + 0.13 + (0.0 if jog else 0.26)))
        self.via_in(cell, "Metal2", "Metal4", x2, y)
        cell.shapes(self.layer_of("Metal3")).insert(pya.DBox(x2 - 0.145, y - 0.1, x2 + 0.145, y + 0.42))
        cell.shapes(self.layer_of("Metal4")).insert(pya.DBox(x2 - 0.1, y - 0.1, x2 + 0.1, y + length))
        placed.trunks[port] = Trunk(True, x2, y - 0.1, y + length)
        return placed.trunks[port]

    def extend(self, cell, placed, port, length):
        """Run a vertical trunk on up past its block."""
        trunk = placed.trunks[port]
        cell.shapes(self.layer_of("Metal4")).insert(pya.DBox(trunk.at - 0.1, trunk.high - 0.2, trunk.at + 0.1, trunk.high + length))
        trunk.high += length

    # routing

    def layer_of(self, metal, purpose=0):
        return self.layout.layer(METALS[metal], purpose)

    def via_in(self, cell, bottom, top, x, y):
        key = (bottom, top)
        if key not in self.vias:
            self.vias[key] = self.pcell("via_stack", {"b_layer": bottom, "t_layer": top, "vn_columns": 1, "vn_rows": 1})
        cell.insert(pya.DCellInstArray(self.vias[key].cell_index(), pya.DTrans(pya.DVector(x, y))))

    def clear(self, metal, box, net):
        """True where a shape of this net keeps its spacing from every other net and every keepout."""
        space = M5_SPACE if metal == "Metal5" else TM1_SPACE
        grown = box.enlarged(space - 0.001, space - 0.001)
        occupied = self.m5 if metal == "Metal5" else self.tm1
        if any(grown.overlaps(other) for other, owner in occupied if owner != net):
            return False
        return not any(box.overlaps(keepout) for keepout in self.keepouts[metal])

    def rib_shapes(self, x1, x2, y, pads):
        left, right = min(x1, x2), max(x1, x2)
        shapes = [pya.DBox(left - 0.145, y - RIB_WIDTH / 2, right + 0.145, y + RIB_WIDTH / 2)]
        for x, padded in zip((x1, x2), pads):
            if padded:
                shapes.append(pya.DBox(x - 0.31, y - 0.31, x + 0.31, y + 0.31))
        return shapes

    def try_rib(self, cell, net, x1, x2, y, pads=(False, False)):
        shapes = self.rib_shapes(x1, x2, y, pads)
        if not all(self.clear("Metal5", shape, net) for shape in shapes):
            return False
        self.m5 += [(shape, net) for shape in shapes]
        cell.shapes(self.layer_of("Metal5")).insert(shapes[0])
        return True

    def heights(self, low, high, prefer, crowded):
        """Free grid heights within low..high, nearest to prefer first, none beside a Via3 pad."""
        start = RIB_PITCH * int(low / RIB_PITCH + 1)
        found = [start + RIB_PITCH * step for step in range(int((high - start) / RIB_PITCH) + 1)]
        found = [y for y in found if not any(abs(y - pad) < 0.45 for pad in crowded)]
        target = (low + high) / 2 if prefer is None else prefer
        return sorted(found, key=lambda y: abs(y - target))

    def land(self, cell, net, placed, port, x2, prefer=None, pad_far=False, low=None, high=None):
        """A rib from a port's trunk to x2, with a Via4 on the trunk: returns the rib's height.

        On a vertical trunk the rib takes the free height nearest prefer. On a horizontal one it runs
        at the trunk's own height from the free point of the trunk nearest x2."""
        trunk = placed.trunks[port]
        if trunk.vertical:
            low = trunk.low + 0.4 if low is None else max(low, trunk.low + 0.4)
            high = trunk.high - 0.4 if high is None else min(high, trunk.high - 0.4)
            for y in self.heights(low, high, prefer, trunk.pads):
                if self.try_rib(cell, net, trunk.at, x2, y, (False, pad_far)):
                    self.via_in(cell, "Metal4", "Metal5", trunk.at, y)
                    return y
        else:
            # the Via4 may stand anywhere along the trunk, on a 50 nm grid
            y = trunk.at
            start, count = round(trunk.low + 0.2, 2), int((trunk.high - trunk.low - 0.4) / 0.05) + 1
            points = [start + 0.05 * step for step in range(count)]
            points = [x for x in points if not any(abs(x - pad) < 0.45 for pad in trunk.pads)]
            for x in sorted(points, key=lambda point: abs(point - x2)):
                if self.try_rib(cell, net, x, x2, y, (False, pad_far)):
                    self.via_in(cell, "Metal4", "Metal5", x, y)
                    return y
        raise RuntimeError(f"no free rib for {net} from {placed.name} {port} to x = {x2:.2f}")

    def spine(self, name, net, x, cell=None):
        """A TopMetal1 spine; a net may have several, joined by ribs."""
        self.spines[name] = {"net": net, "x": x, "heights": [], "cell": cell or self.channel}

    def to_spine(self, name, placed, port, prefer=None, low=None, high=None, cell=None):
        """Join a port's trunk to a spine, the rib drawn in cell (the spine's own by default)."""
        spine = self.spines[name]
        cell = cell or spine["cell"]
        y = self.land(cell, spine["net"], placed, port, spine["x"], prefer, True, low, high)
        self.via_in(cell, "Metal5", "TopMetal1", spine["x"], y)
        spine["heights"].append(y)
        return y

    def join_spines(self, first, second, low, high, prefer=None):
        a, b = self.spines[first], self.spines[second]
        for y in self.heights(low, high, prefer, ()):
            if self.try_rib(a["cell"], a["net"], a["x"], b["x"], y, (True, True)):
                for spine in (a, b):
                    self.via_in(spine["cell"], "Metal5", "TopMetal1", spine["x"], y)
                    spine["heights"].append(y)
                return y
        raise RuntimeError(f"no free rib between spines {first} and {second}")

    def draw_spines(self):
        for name, spine in self.spines.items():
            if not spine["heights"]:
                raise RuntimeError(f"spine {name} joins nothing")
            net, x = spine["net"], spine["x"]
            low, high = min(spine["heights"] + [spine.get("floor", 10**9)]), max(spine["heights"])
            box = pya.DBox(x - SPINE_WIDTH / 2, low - SPINE_WIDTH / 2, x + SPINE_WIDTH / 2, high + SPINE_WIDTH / 2)
            if not self.clear("TopMetal1", box, net):
                raise RuntimeError(f"spine {name} at x = {x:.2f} meets another net or a keepout")
            self.tm1.append((box, net))
            spine["cell"].shapes(self.layer_of("TopMetal1")).insert(box)
            spine["box"] = box
            if "pin" in spine:
                self.pin(spine["cell"], net, "TopMetal1", spine["pin"])

    def join(self, net, first, first_port, second, second_port, prefer=None, cell=None):
        """Join two vertical trunks by one rib at a height that both reach."""
        a, b = first.trunks[first_port], second.trunks[second_port]
        cell = cell or self.channel
        low, high = max(a.low, b.low) + 0.4, min(a.high, b.high) - 0.4
        for y in self.heights(low, high, prefer, a.pads + b.pads):
            if self.try_rib(cell, net, a.at, b.at, y):
                self.via_in(cell, "Metal4", "Metal5", a.at, y)
                self.via_in(cell, "Metal4", "Metal5", b.at, y)
                return y
        raise RuntimeError(f"no free rib for {net} between {first.name} and {second.name}")

    # pins

    def edge_pin(self, cell, net, placed, port, edge, prefer=None):
        """A rib from a port's trunk to the left or right edge, with a Metal5 pin at its end."""
        x = self.box.left + 0.145 if edge == "left" else self.box.right - 0.145
        y = self.land(cell, net, placed, port, x, prefer)
        x = self.box.left if edge == "left" else self.box.right
        inward = 0.6 if edge == "left" else -0.6
        self.pin(cell, net, "Metal5", pya.DBox(min(x, x + inward), y - RIB_WIDTH / 2, max(x, x + inward), y + RIB_WIDTH / 2))
        return y

    def top_pin(self, cell, net, placed, port):
        """A vertical trunk that reaches the macro's top edge is its pin there."""
        trunk = placed.trunks[port]
        if not trunk.vertical or not 0 <= self.box.top - trunk.high < 0.5:
            raise RuntimeError(f"{placed.name} {port} does not end at the top edge {self.box.top:.2f}")
        self.pin(cell, net, "Metal4", pya.DBox(trunk.at - 0.1, trunk.high - 0.9, trunk.at + 0.1, self.box.top))

    def spine_pin(self, net, name):
        """A spine run down to the bottom edge is a TopMetal1 pin there; set before draw_spines."""
        spine = self.spines[name]
        spine["floor"] = self.box.bottom + SPINE_WIDTH / 2
        x = spine["x"]
        spine["pin"] = pya.DBox(x - SPINE_WIDTH / 2, self.box.bottom, x + SPINE_WIDTH / 2, self.box.bottom + 2.0)

    def bottom_pin(self, cell, net, placed, port):
        """A vertical trunk run down on Metal4 to the bottom edge, with its pin there."""
        trunk = placed.trunks[port]
        if not trunk.vertical:
            raise RuntimeError(f"{placed.name} {port} is not a vertical trunk")
        cell.shapes(self.layer_of("Metal4")).insert(pya.DBox(trunk.at - 0.1, self.box.bottom, trunk.at + 0.1, trunk.low + 0.2))
        self.pin(cell, net, "Metal4", pya.DBox(trunk.at - 0.1, self.box.bottom, trunk.at + 0.1, self.box.bottom + 0.9))

    def join_h(self, net, first, first_port, second, second_port, cell=None):
        """Join a horizontal trunk to a vertical one by a rib at the horizontal trunk's height."""
        a, b = first.trunks[first_port], second.trunks[second_port]
        if a.vertical or not b.vertical or not b.low + 0.4 <= a.at <= b.high - 0.4:
            raise RuntimeError(f"{first.name} {first_port} and {second.name} {second_port} do not meet at one height")
        cell = cell or self.channel
        y = self.land(cell, net, first, first_port, b.at)
        self.via_in(cell, "Metal4", "Metal5", b.at, y)
        return y

    def pin(self, cell, net, metal, box):
        cell.shapes(self.layer_of(metal)).insert(box)
        cell.shapes(self.layer_of(metal, PIN)).insert(box)
        cell.shapes(self.layer_of(metal, TEXT)).insert(pya.DText(net, box.center().x, box.center().y))
        self.pins.setdefault((cell.name, net), []).append((metal, box))

    def label(self, cell, net, placed, port, probe=False):
        """Name a net at its trunk's pin end: a port with its pin shape, or a probed inner net."""
        trunk = placed.trunks[port]
        if trunk.vertical:
            box = pya.DBox(trunk.at - 0.1, max(trunk.low, trunk.high - 0.9), trunk.at + 0.1, trunk.high)
        else:
            box = pya.DBox(max(trunk.low, trunk.high - 0.9), trunk.at - 0.1, trunk.high, trunk.at + 0.1)
        cell.shapes(self.layer_of("Metal4", TEXT)).insert(pya.DText(net, box.center().x, box.center().y))
        if not probe:
            cell.shapes(self.layer_of("Metal4", PIN)).insert(box)
            self.pins.setdefault((cell.name, net), []).append(("Metal4", box))

    # views

    def write_gds(self, cell, path):
        options = pya.SaveLayoutOptions()
        options.select_cell(cell.cell_index())
        self.layout.write(path, options)
        box = cell.dbbox()
        print(f"anisig: wrote {path}, {cell.name} {box.width():.2f} x {box.height():.2f} um, "
              f"{box.width() * box.height():.0f} um2")

    def write_lef(self, path, kinds):
        """The macro's abstract: its size, every pin's shapes, and each metal's obstruction."""
        box = self.top.dbbox()
        if box.left != 0 or box.bottom != 0:
            raise RuntimeError(f"the macro's box {box} does not start at the origin")
        lines = [
            "VERSION 5.8 ;", "BUSBITCHARS \"[]\" ;", "DIVIDERCHAR \"/\" ;", "",
            "MACRO anisig", "  CLASS BLOCK ;", "  ORIGIN 0 0 ;", "  FOREIGN anisig 0 0 ;",
            f"  SIZE {box.width():.3f} BY {box.height():.3f} ;", "  SYMMETRY X Y ;",
        ]
        pins = {net: shapes for (cell, net), shapes in self.pins.items() if cell == self.top.name}
        missing = sorted(set(kinds) - set(pins))
        if missing:
            raise RuntimeError(f"ports without a pin: {' '.join(missing)}")
        for net in sorted(pins):
            direction, use = kinds[net]
            lines += [f"  PIN {net}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
            for metal, shape in pins[net]:
                lines += [f"      LAYER {metal} ;", f"        RECT {self.rect(shape)} ;"]
            lines += ["    END", f"  END {net}"]
        lines.append("  OBS")
        for metal in METALS:
            region = self.obstruction(metal)
            if region.is_empty():
                continue
            lines.append(f"    LAYER {metal} ;")
            for polygon in region.each():
                for part in polygon.decompose_trapezoids(pya.Polygon.TD_htrapezoids):
                    lines.append(f"      RECT {self.rect(part.bbox().to_dtype(self.layout.dbu))} ;")
        lines += ["  END", "END anisig", "", "END LIBRARY", ""]
        with open(path, "w") as file:
            file.write("\n".join(lines))
        print(f"anisig: wrote {path}, {len(pins)} pins")

    def obstruction(self, metal):
        """A metal's shapes less the pins; the lower metals as the whole boxes of the blocks that hold them."""
        index = self.layout.find_layer(METALS[metal], 0)
        if index is None:
            return pya.Region()
        region = pya.Region(self.top.begin_shapes_rec(index))
        if metal in LOWER:
            for placed in self.placed.values():
                if placed.cell is not None and not placed.cell.dbbox_per_layer(index).empty():
                    region.insert(placed.box.to_itype(self.layout.dbu))
        pins = pya.Region()
        for (cell, _), shapes in self.pins.items():
            if cell == self.top.name:
                for shape_metal, shape in shapes:
                    if shape_metal == metal:
                        pins.insert(shape.to_itype(self.layout.dbu))
        return region.merged() - pins

    @staticmethod
    def rect(box):
        return f"{box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f}"


# the macro's ports and their kinds for the abstract
PORTS = {
    "AVDD": ("INOUT", "POWER"), "AVSS": ("INOUT", "GROUND"), "IREF": ("INPUT", "ANALOG"),
    "VOUT": ("OUTPUT", "ANALOG"), "READY": ("OUTPUT", "SIGNAL"), "CLK": ("INPUT", "CLOCK"),
    "PD": ("INPUT", "SIGNAL"), "RST_N": ("INPUT", "SIGNAL"),
    **{f"TRIM{bit}": ("INPUT", "SIGNAL") for bit in range(3)},
    **{f"X{number}": ("INPUT", "SIGNAL") for number in range(4)},
    **{f"W{number}_{bit}": ("INPUT", "SIGNAL") for number in range(4) for bit in range(5)},
}

SUPPLIES = ("AVDD", "AVSS")
SYNAPSE_INPUTS = ["X", "W4", "W3", "W2", "W1", "W0"]
SYNAPSE_LINES = ("VBN", "VBNC", "VBP", "VBPC", "VDDL")

# The core's MIM island stands 0.2 um less than a TopMetal1 space from the gap's middle.
SUM_SHIFT = 0.4

# the field's spines, left to right, over the right column beside the gap; AVSS, next to SUM, shields it
FIELD = ["AVSS", "AVDD", "VREFS", "VBA", "PDI", "PDB", "CLAMP", "VDDL", "VBN", "VBNC", "VBP", "VBPC"]

# pins that lie under another pin's stub take their stub beside them
JOGS = {("sg13g2_or2_1", "A"): -0.6, ("sg13g2_nor2b_1", "A"): -0.6}

# the top's gates as cells/anisig.spice has them: kit cell and pin nets
GATES = [
    ("xclkgate", "sg13g2_or3_1", {"X": "GCLK", "A": "CLK", "B": "PDI", "C": "READYL"}),
    ("xclampgate", "sg13g2_or2_1", {"X": "CLAMP", "A": "CLAMPL", "B": "PDL"}),
    ("xreadygate", "sg13g2_nor2b_1", {"Y": "READY", "A": "PDL", "B_N": "READYL"}),
]


def floorplan(macro, layouts, sequencer):
    """Two columns: the core over a synapse and the logic strip on the left, the bias over three
    synapses on the right."""
    core = macro.load("core", os.path.join(layouts, "core.gds"))
    synapse = macro.load("synapse", os.path.join(layouts, "synapse.gds"))
    bias = macro.load("bias", os.path.join(layouts, "bias.gds"))
    gate = macro.load("power_gate", os.path.join(layouts, "power_gate.gds"))
    logic = macro.load("sequencer", os.path.join(sequencer, "sequencer.gds"))
    with open(os.path.join(sequencer, "abstract.json")) as file:
        abstract = json.load(file)
    width, height = synapse.dbbox().width(), synapse.dbbox().height()

    # the left column takes the wider of the synapse and the turned core
    left = max(width, core.dbbox().height())
    right = left + GAP

    # right column from the top: the bias, mirrored so its bias lines face the gap, then synapses 0 to 2
    # The left column's logic strip sets the height where it needs more than the right column leaves.
    needed = gate.dbbox().height() + ROOM
    top = max(bias.dbbox().height() + 3 * (height + GAP), core.dbbox().width() + 2 * GAP + height + needed)
    macro.place("bias", bias, right, top - bias.dbbox().height(), mirror=True)
    for number in range(3):
        macro.place(f"synapse{number}", synapse, right, (2 - number) * (height + GAP))

    # left column from the top: the core turned so its pins face the gap, synapse 3, the logic strip
    core_width = core.dbbox().width()
    macro.place("core", core, 0.0, top - core_width, rotation=270)
    strip = top - core_width - 2 * GAP - height
    macro.place("synapse3", synapse, 0.0, strip + GAP, mirror=True)
    macro.box = pya.DBox(0.0, 0.0, right + max(width, bias.dbbox().width()), top)
    macro.gap = left + GAP / 2

    # strip from the left: the power gate, the sequencer and the top's gates, pins up into the room above
    power_gate = macro.place("power_gate", gate, 0.0, 0.0)
    for port in power_gate.trunks:
        macro.extend(macro.channel, power_gate, port, strip - power_gate.box.top - GAP / 2)
    logic_box = logic.dbbox()
    if logic_box.height() + GAP > strip:
        raise RuntimeError(f"the sequencer ({logic_box.height():.2f} um) does not fit the strip ({strip:.2f} um)")
    placed = macro.place("sequencer", logic, power_gate.box.right + GAP, 0.0, parent=macro.top)
    for pin in abstract["pins"]:
        local = pya.DBox(*pin["box"])
        if pin["layer"] != "Metal4":
            raise RuntimeError(f"sequencer pin {pin['name']} on {pin['layer']}, not Metal4")
        if local.height() > logic_box.height() / 2:
            macro.add_trunk(placed, f"{pin['name']}@{local.left:.2f}", local)
        elif local.top >= logic_box.top - 0.01 and local.width() < 0.5:
            macro.add_trunk(placed, pin["name"], local)
            macro.extend(macro.top, placed, pin["name"], strip - placed.box.top - GAP / 2)
        elif local.bottom <= logic_box.bottom + 0.01 and local.width() < 0.5:
            macro.add_trunk(placed, pin["name"], local)

    # the top's gates abut in one row, with their rails run on past both ends for the supply stubs
    x = placed.box.right + GAP + 1.0
    for name, kind, nets in GATES:
        cell = macro.load(f"{name}_{kind}", STDCELL_GDS, kind)
        gates = macro.place(name, cell, x, 0.0, parent=macro.top)
        texts = macro.layout.find_layer(METALS["Metal1"], TEXT)
        for text in cell.shapes(texts).each():
            point = gates.trans * (pya.DPoint(text.text.x, text.text.y) * macro.layout.dbu)
            if text.text.string in nets:
                jog = JOGS.get((kind, text.text.string), 0.0)
                macro.stub(macro.top, gates, text.text.string, point.x, point.y, strip - GAP / 2 - point.y, jog)
        x = gates.box.right
    row_left, row_right = placed.box.right + GAP + 1.0, x
    origin = gates.trans.disp.y
    rails = {"AVSS": origin, "AVDD": origin + 3.78}
    supplies = Placed("rails", None, pya.DTrans(), pya.DBox(row_left - 1.0, 0.0, row_right + 1.0, 4.0))
    for net, y in rails.items():
        macro.top.shapes(macro.layer_of("Metal1")).insert(pya.DBox(row_left - 1.0, y - 0.22, row_right + 1.0, y + 0.22))
        end = row_left - 0.6 if net == "AVSS" else row_right + 0.6
        macro.stub(macro.top, supplies, net, end, y, strip - GAP / 2 - y)
    macro.placed["rails"] = supplies
    if row_right + 1.0 > left:
        raise RuntimeError(f"the strip is {row_right + 1.0:.2f} um wide, over the column's {left:.2f} um")


def route(macro):
    """Every net: SUM on its spine beside AVSS's, the lines between blocks on the field's spines, the pins."""
    placed = macro.placed
    synapses = [placed[f"synapse{number}"] for number in range(4)]
    core, bias, gate, logic = placed["core"], placed["bias"], placed["power_gate"], placed["sequencer"]
    channel, top = macro.channel, macro.top

    # SUM on its spine in the gap, AVSS first in the field right of it
    macro.spine("SUM", "SUM", macro.gap + SUM_SHIFT)
    for slot, net in enumerate(FIELD):
        macro.spine(net, net, macro.gap + SUM_SHIFT + (slot + 1) * SPINE_PITCH)

    # the core's ribs first: each runs at its trunk's own height
    for net in ("SUM", "AVSS", "AVDD", "VREFS", "VBA", "PDI", "PDB", "CLAMP"):
        macro.to_spine(net, core, net)
    macro.join_h("VBQ", core, "VBQ", bias, "VBQ")
    for net in ("VOUT", "TRIM2", "TRIM1", "TRIM0"):
        macro.edge_pin(channel, net, core, net, "left")

    # SUM high on each synapse, away from its inputs' ribs low on it
    for synapse in synapses:
        macro.to_spine("SUM", synapse, "SUM", prefer=synapse.box.top)

    # the other blocks' lines on the spines
    lines = {
        "bias": ("VREFS", "VBA", "PDI", "PDB", "AVDD", "AVSS") + SYNAPSE_LINES[:4],
        "power_gate": ("PDI", "PDB", "VDDL", "AVDD", "AVSS"),
    }
    for number in range(4):
        lines[f"synapse{number}"] = SYNAPSE_LINES + ("AVDD", "AVSS")
    for name, nets in lines.items():
        for net in nets:
            macro.to_spine(net, placed[name], net)

    # inputs and output to the edges
    for number, synapse in enumerate(synapses):
        edge = "left" if number == 3 else "right"
        for port in SYNAPSE_INPUTS:
            net = f"X{number}" if port == "X" else f"W{number}_{port[1]}"
            macro.edge_pin(channel, net, synapse, port, edge, prefer=synapse.box.bottom)
    macro.top_pin(channel, "IREF", bias, "IREF")
    macro.edge_pin(channel, "PD", gate, "PD", "left")

    # the channel's other ports, at the ends of the power gate's and core's trunks
    macro.label(channel, "CLAMP", core, "CLAMP")
    for net in ("PDI", "PDB", "VDDL", "PDL", "AVDD", "AVSS"):
        macro.label(channel, net, gate, net)

    # probed inner nets of the core and the bias lines, named as the flat extraction names them
    for net in ("vb", "xbuffer_aout", "xbuffer_xstage_gp"):
        macro.label(channel, f"xcore_{net}", core, net, probe=True)
    for net in ("VBN", "VBNC", "VBP", "VBPC"):
        macro.label(channel, f"xfront_{net.lower()}", bias, net, probe=True)
    for net in ("VBA", "VBQ", "VREFS"):
        macro.label(channel, net, bias, net, probe=True)

    # the logic strip: the sequencer, the top's gates and the power gate's logic lines
    gates = {name: placed[name] for name, _, _ in GATES}
    clock, clamp, ready = gates["xclkgate"], gates["xclampgate"], gates["xreadygate"]
    macro.join("GCLK", clock, "X", logic, "CLK", cell=top)
    macro.join("READYL", logic, "READY", clock, "C", cell=top)
    macro.join("READYL", logic, "READY", ready, "B_N", cell=top)
    macro.join("CLAMPL", logic, "CLAMP", clamp, "A", cell=top)
    macro.join("PDL", gate, "PDL", logic, "PDL", cell=top)
    macro.join("PDL", gate, "PDL", clamp, "B", cell=top)
    macro.join("PDL", gate, "PDL", ready, "A", cell=top)
    for port, name in (("X", "CLAMP"), ("B", "PDI")):
        macro.to_spine(name, clamp if name == "CLAMP" else clock, port, cell=top)
    for port, trunk in logic.trunks.items():
        net = port.split("@")[0]
        if net in ("VDDL", "AVSS"):
            macro.to_spine(net, logic, port, cell=top)
    for net in SUPPLIES:
        macro.to_spine(net, placed["rails"], net, cell=top)

    # the logic's pins on the bottom edge
    macro.bottom_pin(top, "CLK", clock, "A")
    macro.bottom_pin(top, "READY", ready, "Y")
    macro.bottom_pin(top, "RST_N", logic, "RST_N")

    # supplies on the bottom edge
    for net in SUPPLIES:
        macro.spine_pin(net, net)
    macro.draw_spines()



def macro_pins(macro):
    """Repeat the channel's pins of the macro's ports in the top cell, where the abstract reads them."""
    for (cell, net), shapes in list(macro.pins.items()):
        if cell != macro.channel.name or net not in PORTS:
            continue
        for metal, box in shapes:
            macro.top.shapes(macro.layer_of(metal, PIN)).insert(box)
            macro.top.shapes(macro.layer_of(metal, TEXT)).insert(pya.DText(net, box.center().x, box.center().y))
            macro.pins.setdefault((macro.top.name, net), []).append((metal, box))


def main():
    parser = argparse.ArgumentParser(description="Assemble the anisig macro from the drawn blocks and the routed sequencer.")
    parser.add_argument("--layouts", default="build/layout", help="folder of the blocks' GDS")
    parser.add_argument("--sequencer", default="build/sequencer", help="folder of the sequencer's GDS and abstract")
    parser.add_argument("-o", "--output", default="build/layout")
    arguments = parser.parse_args()
    os.makedirs(arguments.output, exist_ok=True)

    macro = Macro()
    print("anisig: placing blocks")
    floorplan(macro, arguments.layouts, arguments.sequencer)
    print("anisig: routing")
    route(macro)
    macro.top.insert(pya.DCellInstArray(macro.channel.cell_index(), pya.DTrans()))
    macro_pins(macro)
    macro.write_gds(macro.channel, os.path.join(arguments.output, "channel.gds"))
    macro.write_gds(macro.top, os.path.join(arguments.output, "anisig.gds"))
    macro.write_lef(os.path.join(arguments.output, "anisig.lef"), PORTS)


if __name__ == "__main__":
    main()
