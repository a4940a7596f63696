import sys
from collections import defaultdict
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import devices

OUT = devices.ROOT / "build/layout"
GRID = 0.005

# LAYERS
ACTIV, GATPOLY, CONT, PSD, NWELL, TGO = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0), (44, 0)
SALBLOCK, EXTBLOCK, MIM = (28, 0), (111, 0), (36, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}

# WIRING RULES
VIA_SIZE, PAD = 0.19, 0.39
STUB = 0.3
TRACK, TRACK_PITCH = 0.39, 0.9
STUB_SPACE = 0.55
PIN_LENGTH = 1.0

# WELLS
WELL_MARGIN = 0.7     # n-well beyond its tie ring
GUARD_SPACE = 0.6     # n-well edge to the substrate-tie guard ring


def snap(value):
    return round(value / GRID) * GRID


def box(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def stack(cell, x, y, low, high):
    """Vias from metal low to metal high at (x, y), with a pad on each metal."""
    for metal in range(low, high + 1):
        box(cell, METAL[metal], x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
    for metal in range(low, high):
        box(cell, VIA[metal], x - VIA_SIZE / 2, y - VIA_SIZE / 2, x + VIA_SIZE / 2, y + VIA_SIZE / 2)


# DEVICE CELLS
class Device:
    def __init__(self, name):
        source = gdstk.read_gds(str(OUT / "pcells" / f"{name}.gds"))
        self.cell = next(cell for cell in source.top_level() if cell.name == name)
        self.cells = [self.cell] + list(self.cell.dependencies(True))
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        self.box = x0, y0, x1, y1
        self.layers = defaultdict(list)
        for polygon in self.cell.get_polygons():
            self.layers[(polygon.layer, polygon.datatype)].append(polygon.bounding_box())
        for key in self.layers:
            self.layers[key].sort()

    def largest(self, layer):
        return max(self.layers[layer], key=lambda b: (b[1][0] - b[0][0]) * (b[1][1] - b[0][1]))


class Block:
    def __init__(self, name):
        self.name = name
        self.ports, self.instances = devices.read_subckt(name)
        self.library = gdstk.Library(name, unit=1e-6, precision=1e-9)
        self.top = gdstk.Cell(name)
        self.library.add(self.top)
        self.loaded = {}
        self.rows = []
        self.placed = set()
        self.spaced = set()   # nets whose channel tracks get an empty pitch on each side
        self.pin_side = {}    # port: "left" or "right" edge, left where not named
        self.pin_channel = {}   # port: channel of its pin, the first that it reaches where not named
        self.uses = defaultdict(int)
        for device in self.instances.values():
            for net in device["nets"]:
                self.uses[net] += 1

    def device(self, instance, name=None):
        key = name or devices.device_cell(instance, self.instances[instance])[0]
        if key not in self.loaded:
            self.loaded[key] = Device(key)
            for cell in self.loaded[key].cells:
                if cell.name not in [c.name for c in self.library.cells]:
                    self.library.add(cell)
        return self.loaded[key]

    def row(self, name):
        row = Row(self, f"{self.name}_{name}")
        self.rows.append(row)
        self.library.add(row.cell)
        return row

    # CHANNELS
    def assemble(self, gap=1.0):
        """Stack the rows top down with a channel of Metal3 tracks above, between and below them."""
        channels = [[] for _ in range(len(self.rows) + 1)]
        for index, row in enumerate(self.rows):
            for net, x, y, side in row.terminals:
                channels[index if side == "up" else index + 1].append((net, x, y, side, row))
        tracks = [list(dict.fromkeys(t[0] for t in channel)) for channel in channels]
        width = max(row.width for row in self.rows)
        spans = defaultdict(list)
        for index, nets in enumerate(tracks):
            for net in nets:
                spans[net].append(index)
        spines = [net for net, used in spans.items() if len(used) > 1]
        spine_x = {net: width + 1.5 + i * TRACK_PITCH for i, net in enumerate(spines)}

        y = 0.0
        track_y = {}
        for index, nets in enumerate(tracks):
            for net in nets:
                y -= TRACK_PITCH * (2 if net in self.spaced else 1)
                track_y[(index, net)] = y
                y -= TRACK_PITCH if net in self.spaced else 0.0
            y -= gap
            if index < len(self.rows):
                row = self.rows[index]
                y -= row.height
                row.y = y
                self.top.add(gdstk.Reference(row.cell, (0, snap(y))))
                y -= gap

        for index, channel in enumerate(channels):
            reach = defaultdict(list)
            for net, x, ty, side, row in channel:
                reach[(net, x, side)].append(row.y + ty)
            for net in tracks[index]:
                xs = [x for (n, x, s) in reach if n == net]
                if net in spine_x:
                    xs.append(spine_x[net])
                ty = track_y[(index, net)]
                box(self.top, METAL[3], min(xs) - PAD / 2, ty - TRACK / 2, max(xs) + PAD / 2, ty + TRACK / 2)
            by_layer = defaultdict(list)
            for (net, x, side), ys in reach.items():
                ty = track_y[(index, net)]
                metal = 2 if side == "down" else 4
                far = max(ys) if side == "down" else min(ys)
                box(self.top, METAL[metal], x - STUB / 2, far, x + STUB / 2, ty)
                stack(self.top, x, ty, min(metal, 3), max(metal, 3))
                by_layer[metal].append(x)
            for metal, xs in by_layer.items():
                xs.sort()
                for a, b in zip(xs, xs[1:]):
                    if b - a < STUB_SPACE:
                        raise SystemExit(f"{self.name}: Metal{metal} drops at {a:.3f} and {b:.3f} um are too close")

        for net, x in spine_x.items():
            ys = [track_y[(index, net)] for index in spans[net]]
            box(self.top, METAL[2], x - STUB / 2, min(ys), x + STUB / 2, max(ys))
            for ty in ys:
                stack(self.top, x, ty, 2, 3)

        # PINS
        # each port's first track runs on to the block's left or right edge, where the level above meets it
        (left, _), (right, _) = self.top.bounding_box()
        left, right = snap(left), snap(right)
        for port in self.ports:
            if port not in spans:
                raise SystemExit(f"{self.name}: port {port} reaches no track")
            index = self.pin_channel.get(port, spans[port][0])
            if index not in spans[port]:
                raise SystemExit(f"{self.name}: port {port} has no track in channel {index}")
            ty = track_y[(index, port)]
            xs = [x for (net, x, y, side, row) in channels[index] if net == port] + \
                ([spine_x[port]] if port in spine_x else [])
            if self.pin_side.get(port, "left") == "left":
                box(self.top, METAL[3], left, ty - TRACK / 2, min(xs), ty + TRACK / 2)
                edge, inner = left, left + PIN_LENGTH
            else:
                box(self.top, METAL[3], max(xs), ty - TRACK / 2, right, ty + TRACK / 2)
                edge, inner = right, right - PIN_LENGTH
            box(self.top, (METAL[3][0], 2), edge, ty - TRACK / 2, inner, ty + TRACK / 2)
            self.top.add(gdstk.Label(port, (snap((edge + inner) / 2), snap(ty)), layer=METAL[3][0], texttype=25))

    def write(self):
        missing = sorted(set(self.instances) - self.placed)
        if missing:
            raise SystemExit(f"{self.name}: {', '.join(missing)} not drawn; give each a place in layout/draw.py")
        path = OUT / f"{self.name}.gds"
        self.library.write_gds(str(path))
        (x0, y0), (x1, y1) = self.top.bounding_box()
        print(f"draw: {path.relative_to(devices.ROOT)}, {x1 - x0:.1f} x {y1 - y0:.1f} um")


class Row:
    def __init__(self, block, name):
        self.block = block
        self.cell = gdstk.Cell(name)
        self.terminals = []
        self.width = 0.0
        self.height = 0.0
        self.y = 0.0
        self.outlines = []

    def place(self, device, x, y):
        self.cell.add(gdstk.Reference(device.cell, (snap(x), snap(y))))
        self.width = max(self.width, x + device.box[2])
        self.height = max(self.height, y + device.box[3])

    def terminal(self, net, x, y, side):
        """A via stack at (x, y) on Metal1, led to the channel above (Metal4) or below (Metal2)."""
        stack(self.cell, x, y, 1, 4 if side == "up" else 2)
        self.terminals.append((net, snap(x), snap(y), side))

    def grow(self, width, height):
        self.width, self.height = max(self.width, width), max(self.height, height)

    def cover(self, layer, margin=0.0, extra=(), start=0):
        """One shape of layer over every MOS of the row from the start'th on (and extra boxes), so no
        gaps are left."""
        outlines = self.outlines[start:] + list(extra)
        x0, y0 = min(o[0] for o in outlines) - margin, min(o[1] for o in outlines) - margin
        x1, y1 = max(o[2] for o in outlines) + margin, max(o[3] for o in outlines) + margin
        box(self.cell, layer, x0, y0, x1, y1)


# MOS
def mos(row, device, x, y, strips, gates, gate_side, tie=None):
    """Place a MOS cell with its activ's lower left at (x, y).

    strips: the net of each source or drain strip, left to right; gates: (first finger, last
    finger, net) for each group of fingers joined by one poly bar. A strip or gate whose net is None
    gets no terminal, and such a gate is led on Metal1 to the height tie where one is given.
    """
    activ = device.largest(ACTIV)
    ox, oy = x - activ[0][0], y - activ[0][1]
    row.place(device, ox, oy)
    top, bottom = y + activ[1][1] - activ[0][1], y
    fingers = device.layers[GATPOLY]
    centres = strip_centres(device)
    if len(centres) != len(strips) or len(fingers) != len(strips) - 1:
        raise SystemExit(f"{device.cell.name}: {len(centres)} strips, {len(fingers)} fingers, {len(strips)} nets")
    side = "up" if gate_side == "down" else "down"
    for centre, net in zip(centres, strips):
        if net is not None:
            row.terminal(net, ox + centre, top - 0.3 if side == "up" else bottom + 0.3, side)
    for first, last, net in gates:
        x0, x1 = ox + fingers[first][0][0], ox + fingers[last][1][0]
        if gate_side == "up":
            bar0, bar1, contact = top + 0.14, top + 0.6, top + 0.4
        else:
            bar0, bar1, contact = bottom - 0.6, bottom - 0.14, bottom - 0.4
        box(row.cell, GATPOLY, x0, bar0, x1, bar1)
        box(row.cell, METAL[1], x0, contact - 0.13, x1, contact + 0.13)
        for finger in fingers[first:last + 1]:
            cx = ox + (finger[0][0] + finger[1][0]) / 2
            box(row.cell, CONT, cx - 0.08, contact - 0.08, cx + 0.08, contact + 0.08)
        if net is not None:
            row.terminal(net, (x0 + x1) / 2, contact, gate_side)
        elif tie is not None:
            box(row.cell, METAL[1], x0, contact, x1, tie)
    row.grow(0, top + 0.8)
    row.outlines.append((ox + device.box[0], min(oy + device.box[1], bottom - 0.8),
                         ox + device.box[2], max(oy + device.box[3], top + 0.8)))
    return ox + device.box[2]


def strip_centres(device):
    """x of each source or drain strip's centre, from the cell's origin, left to right."""
    return [(corner[0] + far[0]) / 2 for corner, far in device.layers[METAL[1]] if far[1] - corner[1] > 0.3]


def mos_nets(row, instance, x, y, gate_side, device=None, joined=False, tied=False):
    """Place one schematic MOS with its own nets: sources on even strips, drains on odd.

    joined: the gate gets no terminal, because the caller joins it on Metal1. tied: the sources
    get no terminal, because they are tied to the bulk's ring beside them.
    """
    block = row.block
    block.placed.add(instance)
    nets = block.instances[instance]["nets"]
    device = device or block.device(instance)
    count = len(device.layers[GATPOLY])
    strips = [(None if tied else nets[2]) if i % 2 == 0 else nets[0] for i in range(count + 1)]
    return mos(row, device, x, y, strips, [(0, count - 1, None if joined else nets[1])], gate_side)


def dummy_mos(row, instance, x, y, net, gate_side, device=None, tie=None):
    """A MOS with every terminal on net; with tie, its gate goes to that height on Metal1 instead."""
    device = device or row.block.device(instance)
    count = len(device.layers[GATPOLY])
    return mos(row, device, x, y, [net] * (count + 1), [(0, count - 1, None if tie else net)], gate_side, tie)


# TAPS
def tap(row, x0, y0, x1, y1, net, kind, side=None):
    """A substrate (p) or well (n) tie: a line of contacts along a strip of activ."""
    box(row.cell, ACTIV, x0, y0, x1, y1)
    along = x1 - x0 > y1 - y0
    cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
    if along:
        box(row.cell, METAL[1], x0 + 0.07, cy - 0.13, x1 - 0.07, cy + 0.13)
        spots = [(x, cy) for x in frange(x0 + 0.23, x1 - 0.23, 0.36)]
    else:
        box(row.cell, METAL[1], cx - 0.13, y0 + 0.07, cx + 0.13, y1 - 0.07)
        spots = [(cx, y) for y in frange(y0 + 0.23, y1 - 0.23, 0.36)]
    for x, y in spots:
        box(row.cell, CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    if kind == "p":
        box(row.cell, PSD, x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
    if side:
        if along:
            row.terminal(net, x0 + 0.3, cy, side)
        else:
            row.terminal(net, cx, y1 - 0.25 if side == "up" else y0 + 0.25, side)
    row.grow(x1, y1)
    return x1


def ring(row, x0, y0, x1, y1, net, kind, side):
    """A tie ring of four abutting strips, led out from the top (up) or bottom (down) strip."""
    tap(row, x0, y0, x1, y0 + 0.6, net, kind, side if side == "down" else None)
    tap(row, x0, y1 - 0.6, x1, y1, net, kind, side if side == "up" else None)
    tap(row, x0, y0 + 0.6, x0 + 0.6, y1 - 0.6, net, kind)
    tap(row, x1 - 0.6, y0 + 0.6, x1, y1 - 0.6, net, kind)
    for x in (x0 + 0.3, x1 - 0.3):
        box(row.cell, METAL[1], x - 0.13, y0 + 0.17, x + 0.13, y1 - 0.17)
    return x1


def frange(start, stop, step):
    count = int((stop - start) / step + 1e-9) + 1
    return [start + i * step for i in range(count)]


# RESISTOR ROWS
def chain(block, instances):
    """Series segments of the given resistors, each as (net in, net out, cell), in order."""
    segments = []
    block.placed.update(instances)
    for instance in instances:
        device = block.instances[instance]
        count, _ = devices.segments(instance, device)
        ends = [device["nets"][0]] + [f"{instance}_{i}" for i in range(1, count)] + [device["nets"][1]]
        for i in range(count):
            segments.append((ends[i], ends[i + 1], instance))
    for (_, out, _), (into, _, _) in zip(segments, segments[1:]):
        if out != into:
            raise SystemExit(f"{block.name}: {out} and {into} do not join, so the chain is broken")
    return segments


def resistor_row(row, slots, chains, pitch, dummy, ground, enter_top=False, start=0.0):
    """Draw segments in slots; slots hold (chain, k) or None for a dummy shorted to ground.

    Each chain is drawn as a serpentine whose joints are Metal3 straps at its own level beyond
    the row, so interleaved chains cross one another without touching.
    """
    block = row.block
    bottom_level = 0.5 + TRACK_PITCH * len(chains)
    device = block.device(dummy)
    pads = sorted(device.layers[METAL[1]], key=lambda b: b[0][1])
    low, high = pads[0], pads[-1]
    length = high[1][1] - low[0][1]
    y0 = bottom_level + 0.5 - low[0][1]
    where = {}
    for i, slot in enumerate(slots):
        x = start + i * pitch
        cell = block.device(dummy if slot is None else chains[slot[0]][slot[1]][2])
        row.place(cell, x, y0)
        if slot is None:
            box(row.cell, METAL[1], x + low[0][0], y0 + low[0][1], x + low[1][0], y0 + high[1][1])
            row.terminal(ground, x + (low[0][0] + low[1][0]) / 2, y0 + (low[0][1] + low[1][1]) / 2, "down")
        else:
            where[slot] = x + (low[0][0] + low[1][0]) / 2
    x0, x1 = start + device.box[0], start + (len(slots) - 1) * pitch + device.box[2]
    box(row.cell, PSD, x0, y0 + device.box[1], x1, y0 + device.box[3])
    box(row.cell, EXTBLOCK, x0, y0 + device.box[1], x1, y0 + device.box[3])
    body = device.largest(SALBLOCK)
    box(row.cell, SALBLOCK, x0, y0 + body[0][1], x1, y0 + body[1][1])
    top_pad, bottom_pad = y0 + (high[0][1] + high[1][1]) / 2, y0 + (low[0][1] + low[1][1]) / 2
    top_level = y0 + length + low[0][1] + 0.5

    for level, segments in enumerate(chains):
        for k in range(len(segments) + 1):
            if k == 0:
                ends, net, at_top = [where[(level, 0)]], segments[0][0], enter_top
            elif k == len(segments):
                ends, net, at_top = [where[(level, k - 1)]], segments[-1][1], ((k - 1) % 2 == 0) != enter_top
            else:
                ends, net, at_top = [where[(level, k - 1)], where[(level, k)]], segments[k][0], ((k - 1) % 2 == 0) != enter_top
            strap = top_level + level * TRACK_PITCH if at_top else bottom_level - level * TRACK_PITCH
            pad = top_pad if at_top else bottom_pad
            for ex in ends:
                box(row.cell, METAL[1], ex - PAD / 2, pad, ex + PAD / 2, strap)
                stack(row.cell, ex, strap, 1, 3)
            box(row.cell, METAL[3], min(ends) - PAD / 2, strap - TRACK / 2, max(ends) + PAD / 2, strap + TRACK / 2)
            external = k in (0, len(segments)) or block.uses[net] > 2 or net in block.ports
            if external:
                side = "up" if at_top else "down"
                stack(row.cell, ends[0], strap, 2 if side == "down" else 3, 3 if side == "down" else 4)
                row.terminals.append((net, snap(ends[0]), snap(strap), side))
    row.grow(x1, top_level + len(chains) * TRACK_PITCH)
    return x1


# MIM CAPACITORS
def mim(row, instance, x, y):
    """Place a MIM capacitor with both plates led to Metal4 pads above it, for the channel above."""
    device = row.block.device(instance)
    row.block.placed.add(instance)
    top, bottom = row.block.instances[instance]["nets"][:2]
    mim_box = device.largest(MIM)
    ox, oy = x - device.box[0], y - device.box[1]
    row.place(device, ox, oy)
    left, right = ox + mim_box[0][0], ox + mim_box[1][0]
    plate_top = oy + device.box[3]

    # top plate: TopMetal1 up past the Metal5 plate, then TopVia1 onto a Metal5 island
    cx, cy = left + 1.5, plate_top + 2.0
    box(row.cell, METAL[6], cx - 0.9, oy + mim_box[1][1] - 1.0, cx + 0.9, cy + 0.9)
    box(row.cell, VIA[5], cx - 0.21, cy - 0.21, cx + 0.21, cy + 0.21)
    box(row.cell, METAL[5], cx - 0.35, cy - 0.35, cx + 0.35, cy + 0.35)
    stack(row.cell, cx, cy, 4, 5)
    row.terminals.append((top, snap(cx), snap(cy), "up"))

    # bottom plate: a Metal5 tab beside the top plate's lead
    bx = right - 1.0
    box(row.cell, METAL[5], bx - 0.35, plate_top - 0.5, bx + 0.35, cy + 0.35)
    stack(row.cell, bx, cy, 4, 5)
    row.terminals.append((bottom, snap(bx), snap(cy), "up"))
    row.grow(ox + device.box[2], cy + 1.0)
    return ox + device.box[2]


# TRIM
def trim():
    block = Block("cockcrowref_trim")
    resistors, switches = of_model(block, "rppd"), of_model(block, "sg13_hv_nmos")

    # UNITS: one row in chain order from TOP
    units = chain(block, resistors)
    row = block.row("units")
    slots = [None] + [(0, k) for k in range(len(units))] + [None]
    resistor_row(row, slots, [units], 2.0, resistors[0], "VSS")

    # SWITCHES: in the order of their segments, in a substrate-tie ring
    row = block.row("switches")
    height = max(block.device(name).largest(ACTIV)[1][1] for name in switches)
    x = 2.0
    for name in sorted(switches, key=lambda n: -int(n[2:])):
        x = mos_nets(row, name, x, 2.4, "down") + 1.0
    row.cover(TGO)
    ring(row, 0.0, 0.0, x + 0.3, 2.4 + height + 2.0, "VSS", "p", "down")

    block.assemble()
    block.write()


# AMPLIFIER
def pair_pattern(first, second, balance):
    """Owner (0 first, 1 second, 2 balance) of each finger of the pair, mirror symmetric.

    One finger of the first device sits at each end. Between them, fingers go in twos that share
    a drain strip, and the twos alternate between the second device's gate and the other gate
    (first or balance), so the two gates interdigitate.
    """
    twos = [(first - 2) // 2, second // 2, balance // 2]
    if first % 2 or second % 2 or balance % 2 or twos[1] != twos[0] + twos[2] + 1 or twos[0] % 2 or twos[2] % 2:
        raise SystemExit(f"fingers of {first}, {second} and {balance} give no mirror-symmetric interdigitation")
    others = [(2, 0)[j] for j in interleave([twos[2] // 2, twos[0] // 2])]
    half = [owner for other in others for owner in (1, other)]
    return [0] + [owner for owner in half + [1] + half[::-1] for _ in (0, 1)] + [0]


def interdigitated(row, names, owners, x, base, dummy_net, gate_side="down", tie=None):
    """A pair drawn from x as one shared-diffusion device, finger by finger in the order of owners,
    between two dummy fingers with every terminal on dummy_net (their gates led to the height tie
    on Metal1 where one is given)."""
    block = row.block
    pair = [block.instances[name]["nets"] for name in names]
    if any(terminals[2:] != pair[0][2:] for terminals in pair):
        raise SystemExit(f"{', '.join(names)} must share source and bulk to share diffusion")
    whole, finger = (block.device(None, name) for name, _ in devices.pair_cells(block.instances, names))
    block.placed.update(names)
    x = dummy_mos(row, None, x, base, dummy_net, gate_side, finger, tie) + 0.6
    strips = [pair[0][2] if i % 2 else pair[owners[max(i - 1, 0)]][0] for i in range(len(owners) + 1)]
    groups = [(0, 0)] + [(i, i + 1) for i in range(1, len(owners) - 1, 2)] + [(len(owners) - 1,) * 2]
    x = mos(row, whole, x, base, strips, [(a, b, pair[owners[a]][1]) for a, b in groups], gate_side) + 0.6
    return dummy_mos(row, None, x, base, dummy_net, gate_side, finger, tie)


def tied_nmos(row, order, cells, left, base=1.8, gate_side="up", join=None):
    """NMOS in a row from left inside a substrate-tie ring on VSS; returns the ring's right edge.

    Gates go to gate_side, and the strips and the ring to the other side. Gates on the net join
    get no terminals: one Metal1 line joins their bars and meets the drain strip of the device
    whose drain is on join (the diode).
    """
    start = len(row.outlines)
    tall = max(cells[name].largest(ACTIV)[1][1] for name in order)
    joined, diode = [], None
    x = left + 2.0
    for name in order:
        nets = row.block.instances[name]["nets"]
        device = cells[name]
        if nets[1] == join:
            if gate_side == "up" and device.largest(ACTIV)[1][1] != tall:
                raise SystemExit(f"{name}: joined gates above their devices need devices of one height")
            origin = x - device.largest(ACTIV)[0][0]
            poly = device.layers[GATPOLY]
            joined += [origin + poly[0][0][0], origin + poly[-1][1][0]]
            if nets[0] == join and diode is None:
                diode = origin + strip_centres(device)[1]
        x = mos_nets(row, name, x, base, gate_side, device, joined=nets[1] == join) + 1.0
    if join is not None:
        if diode is None:
            raise SystemExit(f"{row.block.name}: no diode on {join} to tie its joined gates to")
        line = base - 0.4 if gate_side == "down" else base + tall + 0.4
        box(row.cell, METAL[1], min(joined + [diode - 0.08]), line - 0.13, max(joined + [diode + 0.08]), line + 0.13)
        box(row.cell, METAL[1], diode - 0.08, min(line, base + 0.3), diode + 0.08, max(line, base + tall - 0.3))
    row.cover(TGO, start=start)
    return ring(row, left, 0.0, x + 0.3, base + tall + 2.0, "VSS", "p", "down" if gate_side == "up" else "up")


def shared_pair(block):
    """A block's input pair, the finger count of each device, and the one cell that draws them all."""
    pair = devices.PAIRS[block.name]
    fingers = [int(block.instances[n]["params"].get("ng", "1")) for n in pair]
    return pair, fingers, block.device(None, devices.pair_cells(block.instances, pair)[0][0])


def of_model(block, model, leave=()):
    """The block's instances of one model, in netlist order, but those in leave."""
    return [n for n, d in block.instances.items() if d["model"] == model and n not in leave]


def load_order(block, nmos):
    """A load's halves in ABBA, then the block's other NMOS, with the cell that draws each."""
    loads = [name for name in devices.HALVED[block.name] if name in nmos]
    cells = {name: block.device(None, devices.half_cell(block.instances[name])[0]) for name in loads}
    others = [n for n in nmos if n not in loads]
    cells.update({name: block.device(name) for name in others})
    return loads + loads[::-1] + others, cells


def amp():
    block = Block("cockcrowref_amp")
    pair, fingers, whole = shared_pair(block)
    pmos, nmos = of_model(block, "sg13_hv_pmos", pair), of_model(block, "sg13_hv_nmos")

    # PMOS ROW: dummy, pair, dummy, tail and other PMOS, in a well-tie ring inside a substrate-tie
    # guard ring, then the OUT capacitor
    row = block.row("pmos")
    height = whole.largest(ACTIV)[1][1] - whole.largest(ACTIV)[0][1]
    inset = 0.6 + GUARD_SPACE + WELL_MARGIN
    left, base = inset, inset + 1.6
    top = base + height
    x = interdigitated(row, pair, pair_pattern(*fingers), left + 1.8, base, "VDD")
    for name in pmos:
        x = mos_nets(row, name, x + 0.6, base, "down")
    x = ring(row, left, base - 1.6, x + 1.0, top + 1.5, "VDD", "n", "up")
    row.cover(NWELL, WELL_MARGIN, [(left, base - 1.6, x, top + 1.5)])
    row.cover(TGO, WELL_MARGIN, [(left, base - 1.6, x, top + 1.5)])
    x = ring(row, 0.0, 0.0, x + inset, top + 1.5 + inset, "VSS", "p", "up")
    mim(row, "XCO", x + 1.0, 0.0)

    # LOWER ROW: load halves in ABBA, D and TAIL resets in a substrate-tie ring, load degeneration,
    # other resistors, other capacitors
    row = block.row("load")
    order, cells = load_order(block, nmos)
    x = tied_nmos(row, order, cells, 0.0) + 1.5
    degeneration = [chain(block, ["XRL1"]), chain(block, ["XRL2"])]
    x = resistor_row(row, [None, (0, 0), (1, 0), None], degeneration, 1.2, "XRL1", "VSS", start=x) + 2.0
    for name in of_model(block, "rppd", ("XRL1", "XRL2")):
        pieces = chain(block, [name])
        slots = [None] + [(0, k) for k in range(len(pieces))] + [None]
        x = resistor_row(row, slots, [pieces], 1.0, name, "VSS", start=x) + 2.0
    for name in of_model(block, "cap_cmim", ("XCO",)):
        x = mim(row, name, x, 0.0) + 2.0

    block.assemble()
    block.write()


# CORE
def interleave(counts):
    """Chain of each slot: every chain spread evenly, mirror symmetric where the counts are even."""
    if sum(counts) and all(n % 2 == 0 for n in counts):
        half = interleave([n // 2 for n in counts])
        return half + half[::-1]
    total = sum(counts)
    return [j for _, j in sorted(((i + 0.5) * total / n, j) for j, n in enumerate(counts) for i in range(n))]


def resistors(row, pieces, dummy, start=0.0, enter_top=True, pitch=None, ground="VSS"):
    """Interleaved chains with a dummy on ground at each end, every chain entering at the top (or
    at the bottom)."""
    pitch = pitch or max(1.0, devices.um(row.block.instances[dummy]["params"], "w") + 0.5)
    slots, seen = [None], [0] * len(pieces)
    for j in interleave([len(piece) for piece in pieces]):
        slots.append((j, seen[j]))
        seen[j] += 1
    return resistor_row(row, slots + [None], pieces, pitch, dummy, ground, enter_top=enter_top, start=start)


def npn_array(row, block, ground, pitch=(7.1, 7.6)):
    """The smaller npn group in the centre of a square of the larger one, in a ring of dummies.

    Each unit's joined base and collector, and its emitter, reach a line of their net that runs
    along its column: the centre group's lines go down on Metal2, the outer group's up on Metal4.
    """
    units = of_model(block, "npn13G2")
    block.placed.update(units)
    groups = defaultdict(list)
    for name in units:
        collector, base, emitter, _ = block.instances[name]["nets"]
        if collector != base:
            raise SystemExit(f"{name}: the array joins base and collector")
        groups[(collector, emitter)].append(name)
    inner, outer = sorted(groups.values(), key=len)
    side, middle = round(len(units) ** 0.5), round(len(inner) ** 0.5)
    if side * side != len(units) or middle * middle != len(inner) or (side - middle) % 2:
        raise SystemExit(f"{len(inner)} and {len(outer)} npn units make no centred square")
    if block.instances[inner[0]]["nets"][2] != ground:
        raise SystemExit("the centre group's emitters must share the dummies' ground")
    device = block.device(units[0])
    (px, py), size = pitch, side + 2
    x0, y0 = 1.8 - device.box[0], 1.8 - device.box[1]
    queue = list(outer)
    low, high = (size - middle) // 2, (size + middle) // 2
    for r in range(size):
        for c in range(size):
            cx, cy = x0 + c * px, y0 + r * py
            row.place(device, cx, cy)

            # base and collector joined on the left; Metal1 also widened over the cell's own
            # contact bars, which Magic's deck asks to enclose by 0.05 um (CntB.h1)
            box(row.cell, METAL[1], cx - 1.6, cy - 1.27, cx + 0.81, cy - 1.01)
            box(row.cell, METAL[1], cx - 1.6, cy + 1.0, cx + 0.875, cy + 1.26)
            box(row.cell, METAL[1], cx - 1.6, cy - 1.26, cx - 1.2, cy + 1.25)
            if r in (0, size - 1) or c in (0, size - 1):
                stack(row.cell, cx - 1.4, cy, 1, 2)
                box(row.cell, METAL[2], cx - 1.6, cy - 0.3, cx - 0.9, cy + 0.3)
                node, emitter, centre = None, ground, True
            elif low <= r < high and low <= c < high:
                node, emitter, centre = *block.instances[inner[(r - low) * middle + c - low]]["nets"][1:3], True
            else:
                node, emitter, centre = *block.instances[queue.pop(0)]["nets"][1:3], False
            if node and centre:
                box(row.cell, METAL[1], cx - 2.995, cy - 0.195, cx - 1.2, cy + 0.195)
                stack(row.cell, cx - 2.8, cy, 1, 2)
                row.terminals.append((node, snap(cx - 2.8), snap(cy), "down"))
            elif node:
                box(row.cell, METAL[1], cx - 2.195, cy - 0.195, cx - 1.2, cy + 0.195)
                stack(row.cell, cx - 2.0, cy, 1, 4)
                row.terminals.append((node, snap(cx - 2.0), snap(cy), "up"))
            if centre:
                box(row.cell, METAL[2], cx + 0.9, cy - 0.3, cx + 2.95, cy + 0.3)
                row.terminals.append((emitter, snap(cx + 2.8), snap(cy), "down"))
            else:
                box(row.cell, METAL[2], cx + 0.9, cy - 0.3, cx + 2.195, cy + 0.3)
                stack(row.cell, cx + 2.0, cy, 2, 4)
                row.terminals.append((emitter, snap(cx + 2.0), snap(cy), "up"))
    right, top = x0 + (size - 1) * px + device.box[2] + 1.2, y0 + (size - 1) * py + device.box[3] + 1.2
    return ring(row, 0.0, 0.0, right + 0.6, top + 0.6, ground, "p", "down")


def own_wells(row, order, devices_of, dummy, base, height, space=2.0, start=0.6, gate_side="down", tied=False):
    """PMOS in a row from start, each in an n-well of its own inside a tie ring on its bulk net.

    The names in order are drawn with the cells in devices_of, between two dummies on VDD drawn
    with the dummy cell where one is given. Every ring is as tall as the tallest device, and the
    wells stand space apart. Gates go to gate_side and the rings to the other side. With tied, each
    device's source strip is tied to its ring on Metal1, and the ring, which then carries source and
    bulk, goes with the gates. Returns the last ring's right edge.
    """
    top = base + height
    side = "up" if gate_side == "down" else "down"
    x = start
    ends = [None] if dummy else []
    for name in ends + order + ends:
        device = dummy if name is None else devices_of[name]
        left = x
        if name is None:
            end = dummy_mos(row, None, left + 1.8, base, "VDD", gate_side, device)
            bulk = "VDD"
        else:
            nets = row.block.instances[name]["nets"]
            bulk = nets[3]
            end = mos_nets(row, name, left + 1.8, base, gate_side, device, tied=tied)
            if tied:
                if nets[2] != bulk or len(device.layers[GATPOLY]) != 1:
                    raise SystemExit(f"{name}: only a one-finger device with its source on its bulk is tied to its ring")
                source = left + 1.8 - device.largest(ACTIV)[0][0] + strip_centres(device)[0]
                box(row.cell, METAL[1], left + 0.17, base + 0.3, source + 0.08, top - 0.3)
        right = ring(row, left, base - 1.6, end + 1.2, top + 1.5, bulk, "n", gate_side if tied else side)
        box(row.cell, NWELL, left - WELL_MARGIN, base - 2.3, right + WELL_MARGIN, top + 2.2)
        x = right + 2 * WELL_MARGIN + space
    row.cover(TGO, WELL_MARGIN, [(start, base - 1.6, right, top + 1.5)])
    return right


def core():
    block = Block("cockcrowref_core")
    # A and B apart from their neighbours: at 0.5 um, B's tracks beside TA, MIRG and the copy sources
    # coupled 45 fF into it, which raised the ringing after enable enough to cost 0.26 us at slow_cold
    block.spaced = {"A", "B"}
    # pins face the macro's channel: TB beside AO and ENB, TA, VC, MIRG and E2 below the npn row
    block.pin_side = {port: "right" for port in block.ports}
    block.pin_channel = {"TA": 2, "VC": 2, "MIRG": 2, "E2": 2}
    nets = {name: block.instances[name]["nets"] for name in block.instances}
    pmos, nmos, mims = of_model(block, "sg13_hv_pmos"), of_model(block, "sg13_hv_nmos"), of_model(block, "cap_cmim")

    # MIRROR ROW: halves of the copies about the master, each in its own well, dummies at the ends
    row = block.row("mirror")
    copies = devices.HALVED[block.name]
    masters = [n for n in pmos if n not in copies]
    if any(nets[n][0] != nets[n][1] for n in masters):
        raise SystemExit(f"{block.name}: every PMOS other than {', '.join(copies)} must be a master, drain on gate")
    cells = {n: block.device(None, devices.half_cell(block.instances[n])[0]) for n in copies}
    cells.update({n: block.device(n) for n in masters})
    height = max(d.largest(ACTIV)[1][1] - d.largest(ACTIV)[0][1] for d in cells.values())
    own_wells(row, copies + masters + copies[::-1], cells, cells[copies[0]], 2.6, height)

    # NPN ROW: the array, the driver group beside it, the mirror degeneration last
    row = block.row("npn")
    x = npn_array(row, block, "VSS")

    # driver and reset switches in a substrate-tie ring, the driver's degeneration, capacitors
    left, y = x + 3.0, 1.8
    tall = max(block.device(n).largest(ACTIV)[1][1] for n in nmos)
    x = left + 2.0
    for name in nmos:
        x = mos_nets(row, name, x, y, "up") + 1.0
    row.cover(TGO)
    x = ring(row, left, 0.0, x + 0.3, y + tall + 2.0, "VSS", "p", "down") + 1.5
    driver = chain(block, ["XRDEG"])
    slots = [None] + [(0, k) for k in range(len(driver))] + [None]
    x = resistor_row(row, slots, [driver], 1.0, "XRDEG", "VSS", start=x) + 2.0
    for name in mims:
        x = mim(row, name, x, 0.0) + 2.0
    resistors(row, [chain(block, [n]) for n in ("XRSA", "XRSB", "XRSC")], "XRSA", start=x)

    # MATCHED RESISTORS: both dividers and R0 among R3, side by side
    # R1A and R1B each lead their group, so both tap ratios see the same one-pitch offset of R1 from R2.
    r1a, r1b, r2a, r2b, r0, r3 = (chain(block, [name]) for name in ("XR1A", "XR1B", "XR2A", "XR2B", "XR0", "XR3"))
    row = block.row("resistors")
    x = resistors(row, [r1a, r2a], "XR1A") + 2.0
    x = resistors(row, [r1b, r2b], "XR1A", start=x) + 2.0
    resistors(row, [r0, r3], "XR1A", start=x)

    block.assemble()
    block.write()


# BUFFER
def spaced(block, name, space=0.3):
    """Pitch of a resistor's segments with bodies space apart; 0.3 um passes both the kit's KLayout
    deck and Magic, and keeps the buffer's resistor row as narrow as its transistor row."""
    return devices.um(block.instances[name]["params"], "w") + space


def next_well(right):
    """Start of the next own_wells group after a ring whose right edge is right."""
    return right + 2 * WELL_MARGIN + 2.0


def shared_well(row, names, start, base, gate_side="up"):
    """Devices of one gate, source and bulk drawn as one shared-diffusion device from start, their
    drains on the outer strips and the source in the middle, in an n-well inside a tie ring on the
    bulk; returns the ring's right edge."""
    block = row.block
    nets = [block.instances[name]["nets"] for name in names]
    if len(names) != 2 or nets[0][1:] != nets[1][1:]:
        raise SystemExit(f"{', '.join(names)} must be two devices of one gate, source and bulk to share a well")
    device = block.device(None, devices.pair_cells(block.instances, names)[0][0])
    block.placed.update(names)
    activ = device.largest(ACTIV)
    top = base + activ[1][1] - activ[0][1]
    gate, source, bulk = nets[0][1:]
    end = mos(row, device, start + 1.8, base, [nets[0][0], source, nets[1][0]], [(0, 1, gate)], gate_side)
    right = ring(row, start, base - 1.6, end + 1.2, top + 1.5, bulk, "n", "down" if gate_side == "up" else "up")
    box(row.cell, NWELL, start - WELL_MARGIN, base - 2.3, right + WELL_MARGIN, top + 2.2)
    row.cover(TGO, WELL_MARGIN, [(start, base - 1.6, right, top + 1.5)])
    return right


def buffer():
    block = Block("cockcrowref_buffer")
    nets = {name: block.instances[name]["nets"] for name in block.instances}
    pmos, nmos, rppd = of_model(block, "sg13_hv_pmos"), of_model(block, "sg13_hv_nmos"), of_model(block, "rppd")
    pair = [name for name in devices.HALVED[block.name] if name in pmos]
    switches = list(devices.PAIRS[block.name])
    sources = {nets[name][2] for name in pair}
    if {nets[name][0] for name in switches} != sources:
        raise SystemExit(f"{block.name}: the switches must drain into the pair's sources")
    tail = nets[switches[0]][2]
    tails = [name for name in pmos if nets[name][0] == tail]
    reset = [name for name in pmos if name not in pair + tails + switches]
    tail_resistors = [name for name in rppd if nets[name][0] == "VDD"]
    degeneration = [name for name in rppd if set(nets[name][:2]) & sources]
    filters = [name for name in rppd if name not in tail_resistors + degeneration]

    # RESISTOR ROW: the tail degenerations interleaved, the pair's degeneration interleaved, then the
    # gate filter and the soft-start resistor; dummies on VDD
    # The pair's degeneration leaves at the top, where only TAIL, SI and SF run; the others leave at
    # the bottom, next to the transistors that they feed.
    row = block.row("resistors")
    groups = [[chain(block, [name]) for name in names] for names in (tail_resistors, degeneration)]
    groups += [[chain(block, [name])] for name in filters]
    if any(len(pieces) % 2 for group in groups for pieces in group):
        raise SystemExit(f"{block.name}: every resistor needs an even number of segments to leave on one side")
    x = 0.0
    for group in groups:
        dummy = group[0][0][2]
        top = group is groups[1]
        x = resistors(row, group, dummy, start=x, enter_top=top, pitch=spaced(block, dummy), ground="VDD") + 2.0

    # PMOS ROW: the tail halves about the pair's halves in ABBA, every device in a well of its own on
    # its source, then the switches in one well on TAIL, the soft-start reset, XCB and XCF; gates up
    # but the reset's
    row = block.row("pmos")
    base = 2.6
    halves = {name: block.device(None, devices.half_cell(block.instances[name])[0]) for name in pair}
    cells = {name: block.device(name) for name in tails + reset}

    def height(names, table):
        return max(table[n].largest(ACTIV)[1][1] - table[n].largest(ACTIV)[0][1] for n in names)

    right = own_wells(row, tails[:1], cells, None, base, height(tails, cells), gate_side="up", tied=True)
    right = own_wells(row, pair + pair[::-1], halves, None, base, height(pair, halves), start=next_well(right),
                      gate_side="up")
    right = own_wells(row, tails[1:], cells, None, base, height(tails, cells), start=next_well(right),
                      gate_side="up", tied=True)
    right = shared_well(row, switches, next_well(right), base)
    right = own_wells(row, reset, cells, None, base, height(reset, cells), start=next_well(right))
    for name in of_model(block, "cap_cmim"):
        right = mim(row, name, right + WELL_MARGIN + 2.0, 0.0)

    # LOAD ROW: load halves in ABBA, their gates joined to the diode, then the TAIL and D resets,
    # in a substrate-tie ring; strips up, reset gates down
    row = block.row("load")
    order, cells = load_order(block, nmos)
    tied_nmos(row, order, cells, 0.0, gate_side="down", join=nets[order[0]][1])

    block.assemble()
    block.write()


# ENABLE
def pmos_well(row, order, left, base, net):
    """PMOS from left, gates up, in one n-well inside a tie ring on net led down; returns the well's right edge."""
    cells = [row.block.device(name) for name in order]
    tall = max(d.largest(ACTIV)[1][1] - d.largest(ACTIV)[0][1] for d in cells)
    start = len(row.outlines)
    x = left + WELL_MARGIN + 1.8
    for name, cell in zip(order, cells):
        x = mos_nets(row, name, x, base, "up", cell) + 1.0
    right = ring(row, left + WELL_MARGIN, base - 1.6, x + 0.2, base + tall + 1.5, net, "n", "down")
    box(row.cell, NWELL, left, base - 2.3, right + WELL_MARGIN, base + tall + 2.2)
    row.cover(TGO, WELL_MARGIN, [(left + WELL_MARGIN, base - 1.6, right, base + tall + 1.5)], start=start)
    return right + WELL_MARGIN


def enable():
    block = Block("cockcrowref_enable")
    row = block.row("switches")
    base = 2.6

    # MIRG's pull-up by the left edge, where the pins are, then the limiter and AO's pull-down
    # together, VREF's pull-down and the inverter
    x = pmos_well(row, ["XMU"], 0.0, base, "VDD") + 1.0
    names = ["XMAW", "XMAO", "XMV", "XMN"]
    limiter = block.instances["XMAW"]["nets"][1]
    x = tied_nmos(row, names, {name: block.device(name) for name in names}, x, base, join=limiter) + 1.0
    pmos_well(row, ["XMP"], x, base, "VDD")

    block.assemble()
    block.write()


if __name__ == "__main__":
    OUT.mkdir(parents=True, exist_ok=True)
    trim()
    amp()
    core()
    buffer()
    enable()
