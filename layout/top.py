import math
import sys
from collections import defaultdict
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import devices
import lef
from ip.netlist import TOP, read_cells, read_ports
from draw import ACTIV, CONT, METAL, OUT, PAD, PSD, STUB, box, frange, snap, stack

PIN_TYPE, TEXT_TYPE = 2, 25
BOUNDARY = (189, 4)   # prBoundary, the outline that the LEF gives

# FLOORPLAN
# Every side of the macro has, from the outside in: a strip that only pin tabs cross, the VSS ring on
# Metal4 over the substrate tie, the VDD ring on Metal5, and the blocks. The core stands on the left with
# its pins on its right edge; the other blocks form a column on the right with their pins on their left
# edges, and every net between blocks runs in the vertical channel between the two.
EDGE = 1.0
RING = 3.0
VSS_RING = (EDGE, EDGE + RING)
VDD_RING = (EDGE + RING + 0.8, EDGE + 2 * RING + 0.8)
INSET = VDD_RING[1] + 1.0
COLUMN = ["cockcrowref_enable", "cockcrowref_amp", "cockcrowref_buffer", "cockcrowref_trim"]
COLUMN_GAP = 2.0
TURNED = {"cockcrowref_buffer"}

# CHANNEL
# Tracks on Metal2 from left to right; stubs to the blocks' pins on Metal3. TA and TB keep an empty
# pitch on each side and lie between the VSS trunk and AO, away from MIRG and VDD, as in the core.
TRACKS = ["VSS", "TA", "TB", "AO", "ENB", "E2", "VC", "MIRG", "VDD",
          "VREF", "EN", "TRIM5", "TRIM4", "TRIM3", "TRIM2", "TRIM1", "TRIM0"]
SPACED = {"TA", "TB"}
TRUNK = {"VSS": 2.0, "VDD": 2.0}
SPACE = 0.5
STUB_GAP = 1.0
BOTTOM_PINS = ["VREF", "EN", "TRIM5", "TRIM4", "TRIM3", "TRIM2", "TRIM1", "TRIM0"]
CLEARANCE = 0.3
NEAR = 0.8

# RISERS
# a turned block's pin continues up on Metal3 past the block's edge to a via, then rises on Metal2
PIN_REACH = 0.5
RISER_FOOT = 0.6
RISER_FIRST = 1.7
RISER_PITCH = 0.9
RISER_CLEAR = 1.0


def pin_layer(metal):
    return METAL[metal][0], PIN_TYPE


def label(cell, text, metal, x, y):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=METAL[metal][0], texttype=TEXT_TYPE))


# BLOCKS
class Placed:
    """A drawn block read from its GDS, with its edge pins and the macro net of each.

    A turned block is placed a quarter turn clockwise, so its left edge and its pins face up.
    """

    def __init__(self, library, name, nets, turned=False):
        source = gdstk.read_gds(str(OUT / f"{name}.gds"))
        tops = [cell for cell in source.top_level() if cell.name == name]
        if len(tops) != 1:
            raise SystemExit(f"top: build/layout/{name}.gds has no top cell {name}; run layout/draw.py")
        self.cell = tops[0]
        known = {cell.name for cell in library.cells}
        for cell in [self.cell] + list(self.cell.dependencies(True)):
            if cell.name not in known:
                library.add(cell)
                known.add(cell.name)
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        self.box = x0, y0, x1, y1
        self.pins = {}
        for text in self.cell.labels:
            if (text.layer, text.texttype) != (METAL[3][0], TEXT_TYPE):
                continue
            edge = "left" if abs(text.origin[0] - x0) < 2.0 else "right" if abs(text.origin[0] - x1) < 2.0 else None
            if edge is None or (turned and edge != "left"):
                raise SystemExit(f"top: {name}'s pin {text.text} is not on the edge that faces the channel")
            self.pins[text.text] = (edge, text.origin[1])
        missing = set(nets) - set(self.pins)
        if missing:
            raise SystemExit(f"top: {name} has no edge pin for {', '.join(sorted(missing))}")
        self.name, self.nets, self.turned = name, nets, turned
        self.width, self.height = (y1 - y0, x1 - x0) if turned else (x1 - x0, y1 - y0)
        self.outline = None

    def place(self, top, left, upper):
        x0, y0, x1, y1 = self.box
        if self.turned:
            self.origin = (snap(left - y0), snap(upper + x0))
            top.add(gdstk.Reference(self.cell, self.origin, rotation=-math.pi / 2))
        else:
            self.origin = (snap(left - x0), snap(upper - y1))
            top.add(gdstk.Reference(self.cell, self.origin))
        self.outline = (left, upper - self.height, left + self.width, upper)

    def pin(self, port):
        """Side, x and y of a port's pin in the macro: left, right, or top for a turned block."""
        edge, y = self.pins[port]
        if self.turned:
            return "top", self.origin[0] + y, self.outline[3]
        x = self.box[0] if edge == "left" else self.box[2]
        return edge, self.origin[0] + x, self.origin[1] + y


def macro_nets():
    """Ports of the macro, and each instance's block with the macro net of every block port."""
    ports, cells = read_ports(devices.ROOT / "ip"), read_cells(devices.ROOT / "ip")
    return ports[TOP], {instance.model: dict(zip(ports[instance.model], instance.nodes)) for instance in cells[TOP]}


# CHANNEL ROUTING
def track_positions(x0):
    """Centre and width of every channel track, left to right from x0."""
    where, cursor = {}, x0
    for net in TRACKS:
        width = TRUNK.get(net, PAD)
        cursor += (PAD + SPACE) if net in SPACED else 0.0
        where[net] = (snap(cursor + width / 2), width)
        cursor += width + SPACE + ((PAD + SPACE) if net in SPACED else 0.0)
    return where, cursor


def overlaps(a, b, clearance=CLEARANCE):
    return not (a[2] + clearance <= b[0] or b[2] + clearance <= a[0] or
                a[3] + clearance <= b[1] or b[3] + clearance <= a[1])


def route_channel(top, placed, tracks, bottom_pins, ends):
    """Metal3 stubs from each pin to its net's track, the Metal2 tracks, and the bottom pins.

    A turned block's pins rise on Metal2 to tracks of their own on Metal3 above it, which run left
    into the channel.
    """
    reach = defaultdict(list)
    stubs = []
    for block in placed:
        risers = sorted(set(block.nets.values())) if block.turned else []
        for port, net in block.nets.items():
            edge, x, y = block.pin(port)
            if net not in tracks:
                raise SystemExit(f"top: net {net} of {block.name}.{port} has no channel track")
            tx, _ = tracks[net]
            if edge == "top":
                foot, level = y + RISER_FOOT, y + RISER_FIRST + risers.index(net) * RISER_PITCH
                box(top, METAL[3], x - PAD / 2, y - PIN_REACH, x + PAD / 2, foot + PAD / 2)
                stack(top, x, foot, 2, 3)
                box(top, METAL[2], x - STUB / 2, foot, x + STUB / 2, level)
                stack(top, x, level, 2, 3)
                stubs.append((net, (tx - PAD / 2, level - PAD / 2, x + PAD / 2, level + PAD / 2)))
                reach[net].append(level)
                continue
            x0, x1 = sorted((x, tx + (PAD / 2 if edge == "right" else -PAD / 2)))
            stubs.append((net, (x0, y - PAD / 2, x1, y + PAD / 2)))
            reach[net].append(y)
    for (net_a, a), (net_b, b) in ((s, t) for i, s in enumerate(stubs) for t in stubs[i + 1:]):
        if net_a != net_b and overlaps(a, b):
            raise SystemExit(f"top: Metal3 stubs of {net_a} and {net_b} meet near y = {a[1]:.2f} um; move a block")

    # stubs of one net that nearly meet are joined over the track and share one via
    vias = defaultdict(list)
    for net, rect in sorted(stubs, key=lambda stub: (stub[0], stub[1][1])):
        box(top, METAL[3], *rect)
        tx, _ = tracks[net]
        y = (rect[1] + rect[3]) / 2
        if vias[net] and y - vias[net][-1] < NEAR:
            box(top, METAL[3], tx - PAD / 2, vias[net][-1], tx + PAD / 2, y)
            continue
        vias[net].append(y)
        stack(top, tx, y, 2, 3)
    for net in bottom_pins:
        reach[net].append(0.0)
    for net, extra in ends.items():
        reach[net].extend(extra)
    for net, (tx, width) in tracks.items():
        if net not in reach:
            raise SystemExit(f"top: channel track {net} reaches no pin")
        low, high = min(reach[net]), max(reach[net])
        box(top, METAL[2], tx - width / 2, low - (0 if low == 0.0 else PAD / 2), tx + width / 2, high + PAD / 2)
    for net in bottom_pins:
        tx, width = tracks[net]
        box(top, pin_layer(2), tx - width / 2, 0.0, tx + width / 2, EDGE)
        label(top, net, 2, tx, EDGE / 2)


def riser_height(block):
    """Height above a turned block that its rising pins and their tracks take."""
    return RISER_FIRST + len(set(block.nets.values())) * RISER_PITCH + RISER_CLEAR


# SUPPLIES
def frame(top, layer, inner, outer, size):
    """A ring of one layer between distances inner and outer from the macro's edge."""
    width, height = size
    box(top, layer, inner, inner, width - inner, outer)
    box(top, layer, inner, height - outer, width - inner, height - inner)
    box(top, layer, inner, outer, outer, height - outer)
    box(top, layer, width - outer, outer, width - inner, height - outer)


def via_pair(top, x, y, low, high):
    """Two stacks side by side, for a trunk's joint to its ring."""
    for dx in (-0.5, 0.5):
        stack(top, x + dx, y, low, high)
    for metal in range(low, high + 1):
        box(top, METAL[metal], x - 0.5 - PAD / 2, y - PAD / 2, x + 0.5 + PAD / 2, y + PAD / 2)


def substrate_tie(top, size, crossings):
    """One p-tie ring to VSS under the VSS ring, joined to it wherever no channel track crosses."""
    width, height = size
    centre = (VSS_RING[0] + VSS_RING[1]) / 2
    low, high = centre - 0.3, centre + 0.3
    strips = [(low, low, width - low, high), (low, height - high, width - low, height - low),
              (low, high, high, height - high), (width - high, high, width - low, height - high)]
    for x0, y0, x1, y1 in strips:
        box(top, ACTIV, x0, y0, x1, y1)
        box(top, PSD, x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
        along = x1 - x0 > y1 - y0
        cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
        if along:
            box(top, METAL[1], x0 + 0.07, cy - 0.13, x1 - 0.07, cy + 0.13)
            spots = [(x, cy) for x in frange(x0 + 0.23, x1 - 0.23, 0.36)]
        else:
            box(top, METAL[1], cx - 0.13, y0 + 0.07, cx + 0.13, y1 - 0.07)
            spots = [(cx, y) for y in frange(y0 + 0.23, y1 - 0.23, 0.36)]
        for x, y in spots:
            box(top, CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    for x in frange(centre + 10.0, width - centre - 10.0, 20.0):
        for y in (centre, height - centre):
            if all(abs(x - c) > 2.0 for c in crossings if y == centre):
                stack(top, x, y, 1, 4)
    for y in frange(centre + 10.0, height - centre - 10.0, 20.0):
        for x in (centre, width - centre):
            stack(top, x, y, 1, 4)


# MACRO
def assemble():
    library = gdstk.Library(TOP, unit=1e-6, precision=1e-9)
    top = gdstk.Cell(TOP)
    library.add(top)
    ports, nets = macro_nets()
    blocks = {name: Placed(library, name, nets[name], name in TURNED) for name in nets}
    core = blocks.pop("cockcrowref_core")
    column = [blocks.pop(name) for name in COLUMN]
    if blocks:
        raise SystemExit(f"top: {', '.join(blocks)} has no place in the floorplan")

    # outline: the taller of the core and the column, the channel's width and the widest block of the column
    enable, amp, buffer, trim = column
    channel_x0 = INSET + core.width + STUB_GAP
    tracks, channel_x1 = track_positions(channel_x0)
    column_left = snap(channel_x1 + STUB_GAP)
    width = snap(column_left + max(block.width for block in column) + INSET)
    stacked = sum(block.height for block in column) + 2 * COLUMN_GAP + riser_height(buffer)
    # rounded up to the next 10 nm, so the column check below never fails on a float's last digit
    height = math.ceil((INSET + max(core.height, stacked) + INSET) / 0.01 + 1e-6) * 0.01
    upper = height - INSET
    core.place(top, INSET, upper)

    # column: the enable at the top, the amplifier, the buffer turned under its risers, and the trim
    # at the bottom
    enable.place(top, column_left, upper)
    amp.place(top, column_left, enable.outline[1] - COLUMN_GAP)
    buffer.place(top, column_left, amp.outline[1] - riser_height(buffer))
    trim.place(top, column_left, INSET + trim.height)
    if trim.outline[3] > buffer.outline[1] - COLUMN_GAP:
        raise SystemExit(f"top: the column is {trim.outline[3] - buffer.outline[1] + COLUMN_GAP:.1f} um taller "
                         "than the core")

    # channel, pins at the bottom edge, supply rings and their joints to the trunks
    vss_y, vdd_y = sum(VSS_RING) / 2, sum(VDD_RING) / 2
    ends = {"VSS": [vss_y, height - vss_y], "VDD": [vdd_y, height - vdd_y]}
    route_channel(top, [core] + column, tracks, BOTTOM_PINS, ends)
    frame(top, METAL[4], *VSS_RING, (width, height))
    frame(top, METAL[5], *VDD_RING, (width, height))
    for y in ends["VSS"]:
        via_pair(top, tracks["VSS"][0], y, 2, 4)
    for y in ends["VDD"]:
        via_pair(top, tracks["VDD"][0], y, 2, 5)
    substrate_tie(top, (width, height), [tracks[net][0] for net in BOTTOM_PINS + ["VSS", "VDD"]])

    # supply pins: a tab from each ring to the bottom edge, left of the channel
    supply_pins = {"VSS": (4, VSS_RING[1], INSET + 2.0), "VDD": (5, VDD_RING[1], INSET + 8.0)}
    for net, (metal, reach, x) in supply_pins.items():
        box(top, METAL[metal], x, 0.0, x + RING, reach)
        box(top, pin_layer(metal), x, 0.0, x + RING, EDGE)
        label(top, net, metal, x + RING / 2, EDGE / 2)

    box(top, BOUNDARY, 0.0, 0.0, width, height)

    if set(ports) != set(BOTTOM_PINS) | set(supply_pins):
        raise SystemExit(f"top: the macro's ports {ports} are not the pins drawn")
    path = OUT / f"{TOP}.gds"
    library.write_gds(str(path))
    print(f"top: {path.relative_to(devices.ROOT)}, {width:.1f} x {height:.1f} um, {width * height:.0f} um2")

    pins = [(net, 2, (tracks[net][0] - PAD / 2, 0.0, tracks[net][0] + PAD / 2, EDGE)) for net in BOTTOM_PINS]
    pins += [(net, metal, (x, 0.0, x + RING, EDGE)) for net, (metal, _, x) in supply_pins.items()]
    lef.write(OUT / f"{TOP}.lef", TOP, (width, height), ports, pins, EDGE)


if __name__ == "__main__":
    assemble()
