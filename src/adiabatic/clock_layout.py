# Layout of the power clock

import math
from dataclasses import dataclass, field

import gdstk

from sg13layout import draw, layers
from sg13layout.cap_array import CmimUnit
from sg13layout.cell import LayoutCell
from sg13layout.draw import box, rect
from sg13layout.guard_ring import WIDTH as RING_WIDTH
from sg13layout.guard_ring import draw_ring
from sg13layout.mos import Mos
from sg13layout.npn import Npn
from sg13layout.pcells import variant_name

from .spice_reader import value
from .stage_layout import merge_implant, ring_column, sizes_of

TOP = "power_clock"
SOURCES = ["cmos_gates", "power_clock"]
PORTS = ["PHI1", "PHI2", "PHI3", "PHI4", "CLK", "CLKQ", "VDD", "VSS"]

MOS_MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
RESISTORS = {"rppd", "rhigh"}
CAP = "cap_cmim"
NPN = "npn13g2"
PIN = (8, 2)

# Device bands
COLUMN = 0.2          # Metal2 column from each terminal up into the channel
STRIP_WIDTH = 0.21    # Metal1 of a contact strip widened for its Via1 cuts
GATE_OFFSET = 0.28    # from the Activ's left edge to the gate column
GATE_ROOM = 0.6       # under the Activ for the gate strap
DEVICE_GAP = 0.8
RING_MARGIN = 0.8
GROUP_GAP = 2.5       # between rings; two wells of different nets need 1.8 um
NPN_REACH = 1.0       # of the npn's base and emitter detours past its ring
SEGMENT = 60.0        # longest segment of a bent resistor
BEND_SPACE = 0.18
KAPPA = 1.85          # bend factor of the kit's poly resistor models
RESISTOR_JOG = 0.7    # from a straight resistor's foot contact to its column

# Channels over the bands, and the bus under the strips
CHANNEL_MARGIN = 0.8
TRACK_SPACE = 0.4
TRACK_REACH = 0.3
SEGMENT_GAP = 0.5
BAND_GAP = 1.5
BUS_GAP = 2.0

# Metal4 spines, in the gap left of each capacitor column
SPINE_SPACE = 0.5
SPINE_STEP = 0.1
GAP_LEFT = 2.5        # from the MIM on the left to the first spine
GAP_RIGHT = 2.0       # from the last spine to the MIM on the right
STRIP_MARGIN = 0.5
STRIP_GAP = 3.0

# Capacitor plates and their tabs
PLATE_OVER = 0.6      # of the PCell's Metal5 bottom plate past the MIM
TOP_INSET = 0.39      # of the PCell's TopMetal1 top plate inside the MIM
CAP_GAP = 2.0
TAB = 3.0
ISLAND_OVER = 0.4     # of a top-plate tab's Metal5 island past its spine
TAB_INTO_PLATE = 2.0

# Widths of the heavy nets; PHI3 carries about 2.2 pF at 10 MHz
TRACK_WIDTH = {"VDD": 1.0, "VSS": 1.0, "PHI1": 1.0, "PHI2": 1.0, "PHI3": 2.0, "PHI4": 1.0}
SPINE_WIDTH = {"VDD": 1.5, "VSS": 1.5, "PHI1": 1.0, "PHI2": 1.0, "PHI3": 2.0, "PHI4": 1.0}
BUS_WIDTH = {"VDD": 2.0, "VSS": 2.0, "PHI3": 4.0}
SIGNAL_TRACK = 0.3
SIGNAL_SPINE = 0.6
BUS_TRACK = 0.6


@dataclass
class Group:
    """Devices of one kind in one ring: kind nmos, pmos or res, or one npn in the ring that its cell draws.

    A name PREFIX*:KIND stands for every MOS of that kind under the prefix, in netlist order.
    """

    kind: str
    devices: list


@dataclass
class Strip:
    """A column of the floorplan: device bands from the bottom up, and capacitor columns, each from the bottom up."""

    name: str
    bands: list
    caps: list = field(default_factory=list)


def tank_strip(index, heavy=False):
    """The tank and the lock window of one phase, with the capacitors on PHI lowest to keep its spines short."""
    tank, window = f"XT{index}_", f"XW{index}_"
    resistors = [Group("res", [tank + name for name in ("XRG", "XRB", "XRS", "XRFP", "XRFN")])]
    if heavy:
        bands = [
            [Group("nmos", [tank + "XME", f"{window}*:nmos"])],
            [Group("pmos", [tank + "XMP", f"{window}*:pmos"])],
            [Group("pmos", [tank + "XMH"]), Group("npn", [tank + "XQ1"])],
            resistors,
        ]
        caps = [[tank + name for name in ("XC1A", "XCC1", "XC2A", "XCFP")],
                [tank + name for name in ("XC1B", "XCC2", "XC2B", "XCFN")]]
    else:
        bands = [
            [Group("nmos", [tank + "XME", f"{window}*:nmos"])],
            [Group("pmos", [f"{window}*:pmos"])],
            [Group("pmos", [tank + "XMH"]), Group("pmos", [tank + "XMP"]), Group("npn", [tank + "XQ1"])],
            resistors,
        ]
        caps = [[tank + name for name in ("XC1", "XCC", "XC2", "XCFN", "XCFP")]]
    return Strip(f"tank{index}", bands, caps)


# The tanks in a row, with the bias and the clock inverters between the light tanks and the PHI3 tank
FLOORPLAN = [
    tank_strip(1),
    tank_strip(2),
    Strip("bias", [
        [Group("nmos", ["XBIAS_XMB", "XBIAS_XMN", "XIC_XN", "XIQ_XN"])],
        [Group("pmos", ["XBIAS_XPB", "XIC_XP", "XIQ_XP"])],
        [Group("res", ["XBIAS_XRREF"])],
    ]),
    tank_strip(3, heavy=True),
    tank_strip(4),
]


def microns(number):
    return f"{number:.6g}u"


def size_of(netlist, device, key):
    found = [text for name, text in device.params.items() if name.lower() == key]
    if len(found) != 1:
        raise ValueError(f"{netlist.name}: {device.name} must set {key} once")
    return value(found[0]) * 1e6


@dataclass
class Resistor:
    """A kit poly resistor, straight or bent into segments no longer than SEGMENT."""

    model: str
    w: float
    l: float

    @property
    def bends(self):
        return max(0, math.ceil(self.l / SEGMENT - 1e-9) - 1)

    def params(self):
        # LVS counts each bend as 2 w + ps of length and the kit's model as 2 w / 1.85 + ps, so the segments are cut
        # for the mean of the two, which keeps a bent resistor within 0.4% of its schematic length in either
        turn = (2 * self.w + BEND_SPACE + 2 * self.w / KAPPA + BEND_SPACE) / 2
        segment = draw.snap((self.l - self.bends * turn) / (self.bends + 1))
        return {"w": microns(self.w), "l": microns(segment), "b": str(self.bends), "ps": microns(BEND_SPACE)}

    @property
    def variant(self):
        return variant_name(self.model, self.params())

    def request(self, library):
        return library.request(self.model, **self.params())


def parts_of(netlist):
    """Every device of the flat netlist as the part that draws it."""
    parts = {}
    for device in netlist.devices:
        model = device.model.lower()
        if model in MOS_MODELS:
            width, length, fingers = sizes_of(netlist, device)
            parts[device.name] = Mos(MOS_MODELS[model], width, length, fingers)
        elif model in RESISTORS:
            parts[device.name] = Resistor(model, size_of(netlist, device, "w"), size_of(netlist, device, "l"))
        elif model == CAP:
            width, length = size_of(netlist, device, "w"), size_of(netlist, device, "l")
            if abs(width - length) > 1e-6:
                raise ValueError(f"{netlist.name}: {device.name} is {width:g} x {length:g} um, not square")
            parts[device.name] = CmimUnit(draw.snap(width))
        elif model == NPN:
            if device.params:
                raise ValueError(f"{netlist.name}: {device.name} sets {device.params}, but the npn cell has one emitter")
            parts[device.name] = Npn(f"{TOP}_npn", 1)
        else:
            raise ValueError(f"{netlist.name}: {device.name} is a {device.model}, which the clock layout does not draw")
    return parts


def request(netlist, pcells):
    for part in parts_of(netlist).values():
        part.request(pcells)


def kind_of(part):
    if isinstance(part, Resistor):
        return "res"
    if isinstance(part, Npn):
        return "npn"
    if isinstance(part, CmimUnit):
        return "cap"
    return part.kind


def expand(names, netlist, parts):
    found = []
    for name in names:
        if "*:" not in name:
            found.append(name)
            continue
        prefix, kind = name.split("*:")
        found += [d.name for d in netlist.devices if d.name.startswith(prefix) and kind_of(parts[d.name]) == kind]
    return found


def placement(netlist, parts, floorplan):
    """The device names of each group and capacitor column; a floorplan that leaves a device out or places one twice
    is refused."""
    groups = {}
    placed = []
    for strip in floorplan:
        for band in strip.bands:
            for group in band:
                groups[id(group)] = expand(group.devices, netlist, parts)
                placed += groups[id(group)]
        for column in strip.caps:
            placed += column
    names = [device.name for device in netlist.devices]
    repeated = sorted({name for name in placed if placed.count(name) > 1})
    missing = sorted(set(names) - set(placed))
    unknown = sorted(set(placed) - set(names))
    if repeated or missing or unknown:
        raise ValueError(f"{netlist.name}: the floorplan places {repeated} twice, leaves out {missing} and names {unknown}")
    return groups


def terminals(kind, nets):
    """The nets that a device's columns carry, its body left to the ring."""
    return nets[:2] if kind == "res" else nets[:3]


def body_of(kind, nets):
    return nets[2] if kind == "res" else nets[3]


def pack(spans, widths):
    """Put net spans into rows, widest nets first, each into the lowest free row of its width; return the rows."""
    rows = []
    for net in sorted(spans, key=lambda n: (-widths[n], spans[n][0], n)):
        left, right = spans[net]
        for width, nets in rows:
            if width == widths[net] and all(spans[o][1] + SEGMENT_GAP <= left or right + SEGMENT_GAP <= spans[o][0] for o in nets):
                nets.append(net)
                break
        else:
            rows.append((widths[net], [net]))
    return rows


def lay_tracks(cell, spans, widths, floor):
    """Draw the packed Metal3 tracks from y = floor up; return them by net and the top of the last."""
    tracks = {}
    y = floor
    for width, nets in pack(spans, widths):
        for net in nets:
            left, right = spans[net]
            tracks[net] = rect(cell, layers.METAL3, box(left, y, right, y + width))
        y = draw.snap(y + width + TRACK_SPACE)
    return tracks, draw.snap(y - TRACK_SPACE)


def column_up(cell, x, bottom, track):
    """Run a Metal2 column from bottom into a track, with Via2 cuts where they meet."""
    (_, ty0), (_, ty1) = track
    enclosure = layers.RULES["Vn.c"]
    cuts = draw.cut_column(cell, "Via2", x, ty0 + enclosure, ty1 - enclosure)
    top = cuts[-1][1][1] + layers.RULES["Vn.c1"]
    rect(cell, layers.METAL2, box(x - COLUMN / 2, bottom, x + COLUMN / 2, top))


class Drawing:
    """The cell being drawn from the flat netlist, with the place of every device."""

    def __init__(self, netlist, parts, pcells):
        self.netlist = netlist
        self.nets = {device.name: device.nets for device in netlist.devices}
        self.parts = parts
        self.pcells = pcells
        self.cell = gdstk.Cell(netlist.name)
        self.made = LayoutCell(self.cell, [], netlist)
        self.placed = {}
        self.npn = None

    def mos(self, name, x, floor):
        """Place a MOS with its gate column near x; return its box and its columns as (x, bottom, net)."""
        part = self.parts[name]
        drain, gate, source, _ = self.nets[name]
        variant = self.pcells.cell(part.variant)
        actives = [p.bounding_box() for p in variant.polygons if (p.layer, p.datatype) == layers.ACTIV]
        left = min(b[0][0] for b in actives)
        bottom = min(b[0][1] for b in actives)
        origin = (draw.snap(x + COLUMN + GATE_OFFSET - left), draw.snap(floor + GATE_ROOM - bottom))
        placed = part.place(self.cell, self.pcells, origin)

        # Lift each contact strip on Via1 cuts into a Metal2 column
        columns = []
        end = layers.RULES["V1.c1"]
        for index, strip in enumerate(placed.strips):
            (x0, y0), (x1, y1) = strip
            middle = draw.snap((x0 + x1) / 2)
            rect(self.cell, layers.METAL1, box(middle - STRIP_WIDTH / 2, y0, middle + STRIP_WIDTH / 2, y1))
            cuts = draw.cut_column(self.cell, "Via1", middle, y0 + end, y1 - end)
            columns.append((middle, cuts[0][0][1] - end, source if index % 2 == 0 else drain))

        # Strap the gates under the Activ and lift the strap left of it
        bar = placed.gate_strap("bottom")
        (_, by0), (bx1, by1) = bar
        gate_x = draw.snap(placed.active[0][0] - GATE_OFFSET)
        half = layers.RULES["V1.a"] / 2 + end
        rect(self.cell, layers.METAL1, box(gate_x - half, by0, bx1, by1))
        cut = draw.cut(self.cell, "Via1", (gate_x, (by0 + by1) / 2))
        columns.append((gate_x, cut[0][1] - end, gate))
        (bx0, bb0), (bx1, bb1) = placed.bbox
        area = box(min(bx0, gate_x - half), min(bb0, by0), bx1, bb1)
        self.placed[name] = area
        return area, columns, placed

    def resistor(self, name, x, floor):
        part = self.parts[name]
        variant = self.pcells.cell(part.variant)
        (vx0, vy0), (vx1, vy1) = variant.bounding_box()
        origin = (draw.snap(x - vx0), draw.snap(floor - vy0))
        self.cell.add(gdstk.Reference(variant, origin))
        area = box(vx0 + origin[0], vy0 + origin[1], vx1 + origin[0], vy1 + origin[1])

        # Lift both contact pins, the one nearest the origin first, on Metal2
        pins = sorted({box(*p.bounding_box()[0], *p.bounding_box()[1]) for p in variant.polygons if (p.layer, p.datatype) == PIN})
        if len(pins) != 2:
            raise RuntimeError(f"{variant.name}: the PCell draws {len(pins)} contact pins, not two")
        columns = []
        for index, (pin, net) in enumerate(zip(pins, self.nets[name][:2])):
            (px0, py0), (px1, py1) = pin
            center = (draw.snap((px0 + px1) / 2 + origin[0]), draw.snap((py0 + py1) / 2 + origin[1]))

            # Jog the foot contact of a straight resistor aside on Metal1, clear of the column from its head
            if index == 0 and abs(pins[1][0][0] - px0) < 1e-6:
                center = (draw.snap(center[0] + RESISTOR_JOG), center[1])
                reach = layers.RULES["V1.a"] / 2 + layers.RULES["V1.c1"]
                rect(self.cell, layers.METAL1, box(px0 + origin[0], py0 + origin[1], center[0] + reach, py1 + origin[1]))
                area = box(area[0][0], area[0][1], max(area[1][0], center[0] + COLUMN), area[1][1])
            cut = draw.cut(self.cell, "Via1", center)
            columns.append((center[0], cut[0][1] - layers.RULES["V1.c1"], net))
        if abs(columns[0][0] - columns[1][0]) < COLUMN + layers.RULES["Mn.b"] - 1e-9:
            raise RuntimeError(f"{name}: both contacts of {variant.name} lie on one line")
        self.placed[name] = area
        return area, columns

    def bipolar(self, name, x, floor):
        """Place the npn cell with its base detour at x; return its ring and its columns."""
        # Drop the npn cell's port labels, so that the four npns' C, B and E cannot be joined by name
        if self.npn is None:
            self.npn = self.parts[name].draw(self.pcells)
            self.npn.cell.remove(*self.npn.cell.labels)
        (nx0, ny0), (nx1, ny1) = self.npn.bounding_box()
        ox, oy = draw.snap(x + NPN_REACH - nx0), draw.snap(floor + NPN_REACH - ny0)
        self.cell.add(gdstk.Reference(self.npn.cell, (ox, oy)))
        ring = [p.bounding_box() for p in self.npn.cell.polygons if (p.layer, p.datatype) == layers.ACTIV]
        outer = box(min(b[0][0] for b in ring) + ox, min(b[0][1] for b in ring) + oy, max(b[1][0] for b in ring) + ox, max(b[1][1] for b in ring) + oy)
        self.placed[name] = outer
        collector, base, emitter, substrate = self.nets[name]

        def moved(port):
            (px0, py0), (px1, py1) = self.npn.port(port).box
            return box(px0 + ox, py0 + oy, px1 + ox, py1 + oy)

        (cx0, _), (cx1, cy1) = moved("C")
        (bx0, by0), (bx1, _) = moved("B")
        (_, ey0), (ex1, ey1) = moved("E")
        (rx0, ry0), (rx1, _) = outer
        columns = [(draw.snap((cx0 + cx1) / 2), cy1 - 0.5, collector)]

        # Take the base down and round the left of the ring, and the emitter out to the right
        low = draw.snap(ry0 - NPN_REACH + 0.2)
        left = draw.snap(rx0 - NPN_REACH + 0.3)
        rect(self.cell, layers.METAL2, box(bx0, low, bx1, by0 + 0.1))
        rect(self.cell, layers.METAL2, box(left - COLUMN / 2, low, bx1, low + 0.4))
        columns.append((left, low, base))
        right = draw.snap(rx1 + NPN_REACH - 0.3)
        rect(self.cell, layers.METAL2, box(ex1 - 0.1, ey0, right + COLUMN / 2, ey1))
        columns.append((right, ey0, emitter))
        columns.append(ring_column(self.cell, outer, substrate))
        return outer, columns

    def group(self, group, names, x, y):
        """Draw a group from x on the floor y; return its right edge, its top and its columns."""
        if group.kind == "npn":
            if len(names) != 1 or kind_of(self.parts[names[0]]) != "npn":
                raise ValueError(f"an npn group holds one npn, not {names}")
            outer, columns = self.bipolar(names[0], x, y)
            return draw.snap(outer[1][0] + NPN_REACH), outer[1][1], columns

        # Place the devices side by side inside the ring's margin
        start = draw.snap(x + RING_WIDTH + RING_MARGIN)
        floor = draw.snap(y + RING_WIDTH + RING_MARGIN)
        cursor = start
        columns, boxes, rows = [], [], []
        for name in names:
            kind = kind_of(self.parts[name])
            if kind != group.kind:
                raise ValueError(f"{name} is a {kind}, placed in a group of {group.kind}")
            if kind == "res":
                area, found = self.resistor(name, cursor, floor)
            else:
                area, found, placed = self.mos(name, cursor, floor)
                rows.append(placed)
            columns += found
            boxes.append(area)
            cursor = draw.snap(area[1][0] + DEVICE_GAP)

        # Tie every body to one ring: substrate on VSS, or a well on the pMOS body net
        bodies = {body_of(group.kind, self.nets[name]) for name in names}
        if len(bodies) != 1:
            raise ValueError(f"{names} have the bodies {sorted(bodies)}, which one ring cannot tie")
        body = bodies.pop()
        kind = "n" if group.kind == "pmos" else "p"
        if kind == "p" and body != "VSS":
            raise ValueError(f"{names} have their body on {body}, but a substrate ring is on VSS")
        if rows and group.kind == "pmos":
            merge_implant(self.cell, self.pcells, rows)
        high = max(b[1][1] for b in boxes)
        inner = box(start - RING_MARGIN, floor - RING_MARGIN, cursor - DEVICE_GAP + RING_MARGIN, high + RING_MARGIN)
        outer = draw_ring(self.cell, kind, inner)
        columns.append(ring_column(self.cell, outer, body))
        return outer[1][0], outer[1][1], columns


def draw_power_clock(netlist, pcells, floorplan=FLOORPLAN):
    """Draw power_clock from its flat netlist: the floorplan's strips in a row over a bus that carries the ports.

    Each strip stacks its device bands, each under a channel of Metal3 tracks that the band's Metal2 columns rise
    into. Metal4 spines join the tracks of one net across the bands and meet its capacitor plates and its bus
    track. The capacitors sit over the devices of their own strip, each with a tab from either plate to a spine.
    """
    if netlist.ports != PORTS:
        raise ValueError(f"{netlist.name} has the ports {netlist.ports}, not {PORTS}")
    parts = parts_of(netlist)
    groups = placement(netlist, parts, floorplan)
    drawing = Drawing(netlist, parts, pcells)
    cell = drawing.cell

    # Find the nets that leave their strip; they and the ports run on the bus
    strip_nets = []
    for strip in floorplan:
        names = [name for band in strip.bands for group in band for name in groups[id(group)]]
        names += [name for column in strip.caps for name in column]
        strip_nets.append({net for name in names for net in drawing.nets[name]})
    bus_nets = set(PORTS)
    for index, nets in enumerate(strip_nets):
        for other in strip_nets[index + 1:]:
            bus_nets |= nets & other

    # Draw the strips left to right
    x = 0.0
    risers = {}
    for strip in floorplan:
        x = draw_strip(drawing, strip, groups, x, bus_nets, risers)
        x = draw.snap(x + STRIP_GAP)

    # Lay the bus under the strips and run each bus net's spines down into it
    missing = sorted(bus_nets - set(risers))
    if missing:
        raise ValueError(f"{netlist.name}: the nets {missing} leave their strip but have no spine")
    spans = {}
    for net, found in risers.items():
        spans[net] = (draw.snap(min(r[0] for r in found) - TRACK_REACH), draw.snap(max(r[1] for r in found) + TRACK_REACH))
    widths = {net: BUS_WIDTH.get(net, BUS_TRACK) for net in spans}
    height = sum(width + TRACK_SPACE for width, _ in pack(spans, widths)) - TRACK_SPACE
    tracks, _ = lay_tracks(cell, spans, widths, draw.snap(-BUS_GAP - height))
    for net, found in risers.items():
        (_, ty0), (_, ty1) = tracks[net]
        for x0, x1, high in found:
            rect(cell, layers.METAL4, box(x0, ty0, x1, high))
            draw.cut_array(cell, "Via3", box(x0, ty0, x1, ty1))

    # Label the ports on their bus tracks
    for net in PORTS:
        drawing.made.add_port(net, "Metal3", tracks[net])
    drawing.made.placed = drawing.placed
    drawing.made.bus = tracks
    return drawing.made


def draw_strip(drawing, strip, groups, x0, bus_nets, risers):
    """Draw one strip from x0, leaving the spines of bus nets to the bus; return the strip's right edge."""
    cell = drawing.cell
    nets_of = drawing.nets
    parts = drawing.parts

    # Find the nets that each band's columns carry
    band_nets = []
    for band in strip.bands:
        nets = set()
        for group in band:
            for name in groups[id(group)]:
                kind = kind_of(parts[name])
                nets |= set(terminals(kind, nets_of[name]))
                nets.add(body_of(kind, nets_of[name]))
        band_nets.append(nets)

    # Give each capacitor net a spine in the gap left of its capacitors; a net on two bands or on the bus gets one
    # near its columns once its first channel is laid
    cap_nets = [sorted({net for name in column for net in nets_of[name]}) for column in strip.caps]
    spread = {net for nets in band_nets for net in nets if sum(net in other for other in band_nets) > 1}
    needed = spread | {net for nets in band_nets for net in nets if net in bus_nets}
    gaps = [sorted(nets, key=lambda n: (n not in TRACK_WIDTH, n)) for nets in cap_nets] or [[]]
    x = draw.snap(x0 + GAP_LEFT)
    spine_x = {}
    cap_x = []
    for index, nets in enumerate(gaps):
        for net in nets:
            width = SPINE_WIDTH.get(net, SIGNAL_SPINE)
            spine_x.setdefault(net, []).append((x, draw.snap(x + width)))
            x = draw.snap(x + width + SPINE_SPACE)
        x = draw.snap(x - SPINE_SPACE + GAP_RIGHT)
        if index < len(strip.caps):
            cap_x.append(x)
            side = max(parts[name].side for name in strip.caps[index])
            right = draw.snap(x + side + PLATE_OVER + STRIP_MARGIN)
            x = draw.snap(x + side + GAP_LEFT)
    if not strip.caps:
        right = x
    extent = {net: [math.inf, -math.inf] for net in spine_x}

    # Draw each band, then its channel's tracks over its columns and across the spines of their nets
    y = 0.0
    for band in strip.bands:
        x = draw.snap(x0 + STRIP_MARGIN)
        columns, top = [], y
        for group in band:
            x, group_top, found = drawing.group(group, groups[id(group)], x, y)
            columns += found
            top = max(top, group_top)
            right = max(right, x + STRIP_MARGIN)
            x = draw.snap(x + GROUP_GAP)
        spans = {}
        for cx, _, net in columns:
            left, end = spans.get(net, (cx, cx))
            spans[net] = (min(left, cx), max(end, cx))
        for net in sorted(spans):
            if net in needed and net not in spine_x:
                places = [cx for cx, _, other in columns if other == net]
                spine_x[net] = [free_spine(spine_x, sum(places) / len(places), SPINE_WIDTH.get(net, SIGNAL_SPINE), x0)]
                extent[net] = [math.inf, -math.inf]
        for net, (left, end) in spans.items():
            for sx0, sx1 in spine_x.get(net, []):
                left, end = min(left, sx0), max(end, sx1)
            spans[net] = (draw.snap(left - TRACK_REACH), draw.snap(end + TRACK_REACH))
        widths = {net: TRACK_WIDTH.get(net, SIGNAL_TRACK) for net in spans}
        tracks, ceiling = lay_tracks(cell, spans, widths, draw.snap(top + CHANNEL_MARGIN))
        for cx, bottom, net in columns:
            column_up(cell, cx, bottom, tracks[net])
        for net, track in tracks.items():
            (_, ty0), (_, ty1) = track
            for sx0, sx1 in spine_x.get(net, []):
                draw.cut_array(cell, "Via3", box(sx0, ty0, sx1, ty1))
            if net in extent:
                extent[net] = [min(extent[net][0], ty0), max(extent[net][1], ty1)]
        y = draw.snap(ceiling + BAND_GAP)

    # Place the capacitors over the bands and tab each plate onto its spine
    for index, column in enumerate(strip.caps):
        y = 0.0
        for name in column:
            part = parts[name]
            corner = (cap_x[index], y)
            cell.add(gdstk.Reference(drawing.pcells.cell(part.variant), corner))
            drawing.placed[name] = box(corner[0], y, corner[0] + part.side, y + part.side)
            plus, minus = nets_of[name]
            for net, area in tab_plates(cell, part.side, corner, (plus, spine_x[plus]), (minus, spine_x[minus])):
                extent[net] = [min(extent[net][0], area[0][1]), max(extent[net][1], area[1][1])]
            y = draw.snap(y + part.side + CAP_GAP)

    # Draw the spines over their use; a bus net's spines go on down to the bus once it is laid
    for net, places in spine_x.items():
        low, high = extent[net]
        if not math.isfinite(high):
            raise ValueError(f"{strip.name}: net {net} has a spine but reaches no track and no plate")
        for sx0, sx1 in places:
            if net in bus_nets:
                risers.setdefault(net, []).append((sx0, sx1, high))
            else:
                rect(cell, layers.METAL4, box(sx0, low, sx1, high))
    return right


def free_spine(spine_x, middle, width, floor):
    """The place nearest middle, right of floor, where a spine of the width keeps its space to every other spine."""
    taken = [place for places in spine_x.values() for place in places]
    for step in range(10000):
        offset = (step + 1) // 2 * SPINE_STEP * (1 if step % 2 else -1)
        x0 = draw.snap(middle - width / 2 + offset)
        if x0 >= floor and all(x0 + width + SPINE_SPACE <= a or b + SPINE_SPACE <= x0 for a, b in taken):
            return (x0, draw.snap(x0 + width))
    raise ValueError(f"no room for a spine near x = {middle:.3f}")


def tab_plates(cell, side, corner, plus, minus):
    """Tab the bottom plate on Metal5 and the top plate on TopMetal1 to the nearest spine of each net on the left;
    return the net and the Metal5 of each tab."""
    x, y = corner
    (plus_net, plus_spines), (minus_net, minus_spines) = plus, minus

    def nearest(spines):
        left = [s for s in spines if s[1] < x]
        if not left:
            raise ValueError(f"no spine lies left of the capacitor at x = {x:.3f}")
        return max(left)

    # Bottom plate: a Metal5 tab at the foot of the plate
    sx0, sx1 = nearest(minus_spines)
    bottom = box(sx0, y, x, y + TAB)
    rect(cell, layers.METAL5, bottom)
    draw.cut_array(cell, "Via4", box(sx0, y, sx1, y + TAB))

    # Top plate: a TopMetal1 tab at the head of the plate onto a Metal5 island over the spine
    sx0, sx1 = nearest(plus_spines)
    high = draw.snap(y + side - TOP_INSET)
    low = draw.snap(high - TAB)
    island = box(sx0 - ISLAND_OVER, low, sx1 + ISLAND_OVER, high)
    rect(cell, layers.METAL5, island)
    rect(cell, layers.TOPMETAL1, box(island[0][0], low, x + TOP_INSET + TAB_INTO_PLATE, high))
    draw.cut_array(cell, "TopVia1", island)
    draw.cut_array(cell, "Via4", box(sx0, low, sx1, high))
    return [(minus_net, bottom), (plus_net, island)]
