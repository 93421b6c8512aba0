# Layout of the CMOS part from its golden schematic

from dataclasses import dataclass, field

import gdstk

from sg13layout import draw, layers
from sg13layout.cell import LayoutCell
from sg13layout.draw import box, rect

from .stage_layout import devices_of
from .wiring import PAIRS as RAIL_PAIRS

POWER = ("VDD", "VSS")

# Hand placement, left to right: Q and QB face stage 1, the clock inverters sit between the flip-flops with
# the transmission gates of both gathered round them, the pulse chain sits beside the register buffers, and the
# R and RB drivers face stage 3. Neighbouring transmission gates are ordered so that the pMOS gate of one and
# the nMOS gate of the next take the same clock, and share one contact line.
PLACEMENT = [
    "XINPUT_XQ", "XINPUT_XQB", "XCOPY",
    "XINPUT_XSLAVE_BACK", "XINPUT_XSLAVE", "XINPUT_XMASTER_BACK", "XINPUT_XMASTER",
    "XINPUT_XSLAVE_KEEP", "XINPUT_XSLAVE_IN", "XINPUT_XMASTER_IN", "XINPUT_XMASTER_KEEP",
    "XCLKB", "XCLKD",
    "XREGISTER_XMASTER_IN", "XREGISTER_XMASTER_KEEP", "XREGISTER_XSLAVE_KEEP", "XREGISTER_XSLAVE_IN",
    "XREGISTER_XMASTER", "XREGISTER_XMASTER_BACK", "XREGISTER_XSLAVE", "XREGISTER_XSLAVE_BACK",
    "XREGISTER_XQ", "XREGISTER_XQB",
    "XDELAY1", "XDELAY2", "XDELAY3", "XPULSE",
    "XMERGE_T", "XMERGE_F", "XSTART_T1", "XSTART_F1", "XSTART_T2", "XSTART_F2",
    "XDRIVE_T", "XDRIVE_F",
]
# Ports that land at the left end of the row, toward stage 1, and at the right end, toward stage 3, left to right
LEFT_LANDINGS = ("Q", "QB")
RIGHT_LANDINGS = ("VDD", "R", "RB", "VSS")
# The two nets of a pair take tracks of one span, so that their wiring matches
PAIRS = RAIL_PAIRS["cmos_control"]

# Row geometry, in um from the bottom of the VSS rail
RAIL = 0.5             # Metal1 rails, each over a tap of TAP on its centre line
TAP = 0.36
RAIL_TO_ACTIV = 0.4    # from the VSS rail to the nMOS Activ, and from the pMOS implant to the VDD tap
PAD_REACH = 0.35       # from a device's Activ edge to the centre of a gate contact in the gap
PMOS_HEIGHT = 1.4      # tallest pMOS finger; every pMOS starts at one line
IMPLANT_OVER = 0.3     # of the pMOS implant past its Activ, as the PCell draws it
WELL_OVER_TAP = 0.31

# Gap wiring: Metal1 lines from the devices and gate contacts meet Metal2 tracks
LINE = 0.21            # Metal1 line, one Via1 wide
LINE_PITCH = 0.41      # lines of one net closer than this would put their Via1 cuts under V1.b
TRACK = 0.2
TRACK_PITCH = 0.41
VIA_REACH = 0.145      # from a cut's centre to the end of the metal round it
SEGMENT_GAP = 0.5      # between two track segments in one row
SHORTEST_TRACK = 0.75  # Metal2 minimum area
SHORTEST_LINE = 0.45   # Metal1 minimum area on a 0.21 um line
POLY_PAD = 0.3
CONTACT = 0.16
GATE_BAR = 0.13
LANDING_PITCH = 0.8
PORT_PAD = (0.4, 0.6)

# Space kept between neighbouring columns on each layer, a little over the kit's rules
SPACES = {"activ": 0.25, "metal1": 0.2, "poly": 0.2}


def group_of(name):
    """The instance that a flattened device came from (XINPUT_XMASTER_IN_XN gives XINPUT_XMASTER_IN)."""
    return name.rsplit("_", 1)[0] if "_" in name else name


def assign_rows(spans, pairs=()):
    """Pack net segments into track rows, left edge first; return {net: row}.

    The two nets of a pair, which must have one span, take two neighbouring rows first, with the row on each side
    kept clear over their span, so that the two see alike neighbours. Every other net takes the lowest row that is
    free over its span.
    """
    taken = []

    def free(row, left, right):
        while len(taken) <= row:
            taken.append([])
        return all(end + SEGMENT_GAP <= left or right + SEGMENT_GAP <= start for start, end in taken[row])

    assigned = {}
    for first, second in pairs:
        if first not in spans and second not in spans:
            continue
        if first not in spans or second not in spans:
            raise ValueError(f"the pair {first} and {second} has only {first if first in spans else second} among the nets")
        if spans[first] != spans[second]:
            raise ValueError(f"the pair {first} and {second} must share one span")
        left, right = spans[first]
        row = 1
        while not all(free(row + offset, left, right) for offset in (-1, 0, 1, 2)):
            row += 1
        for offset in (-1, 0, 1, 2):
            taken[row + offset].append((left, right))
        assigned[first], assigned[second] = row, row + 1
    for net, (left, right) in sorted(spans.items(), key=lambda item: (item[1][0], item[0])):
        if net in assigned:
            continue
        row = 0
        while not free(row, left, right):
            row += 1
        taken[row].append((left, right))
        assigned[net] = row
    return assigned


@dataclass
class Side:
    """One device of a column: its name, model sizes, terminals and the nets of its contact strips left to right."""

    name: str
    mos: object
    terminals: dict
    strips: list
    level: str
    origin: tuple = (0.0, 0.0)
    offsets: list = field(default_factory=list)   # strip centres from the gate centre
    gates: list = field(default_factory=list)     # finger centres from the gate centre
    activ: tuple = (0.0, 0.0)
    poly: tuple = (0.0, 0.0)


@dataclass
class Column:
    """An nMOS below a pMOS of one gate, on one gate centre line."""

    group: str
    nmos: Side
    pmos: Side
    x: float = 0.0
    lines: list = field(default_factory=list)     # (x, net, kind): kind full, lower, upper or pad
    pads: list = field(default_factory=list)      # (x, level, net, gate x list)
    jogs: list = field(default_factory=list)      # (x_inner, x_outer, level)
    extents: dict = field(default_factory=dict)
    shared_left: bool = False                     # its lower gate contact is the upper one of the column before


def measure(side, pcells):
    """Strip and finger centres of a device, relative to its first finger, and its Activ and poly spans."""
    variant = pcells.cell(side.mos.variant)

    def spans(layer):
        return sorted({tuple(map(tuple, p.bounding_box())) for p in variant.polygons if (p.layer, p.datatype) == layer})

    metal = [b for b in spans(layers.METAL1) if b[1][1] - b[0][1] >= side.mos.finger - 1e-6]
    gates = spans(layers.GATPOLY)
    actives = spans(layers.ACTIV)
    if len(gates) != side.mos.ng or len(metal) != side.mos.ng + 1:
        raise RuntimeError(f"{variant.name}: expected {side.mos.ng} gates and {side.mos.ng + 1} strips")
    first = (gates[0][0][0] + gates[0][1][0]) / 2
    side.gates = [round((g[0][0] + g[1][0]) / 2 - first, 4) for g in gates]
    side.offsets = [round((m[0][0] + m[1][0]) / 2 - first, 4) for m in metal]
    side.activ = (min(a[0][0] for a in actives) - first, max(a[1][0] for a in actives) - first)
    side.poly = (gates[0][0][0] - first, gates[-1][1][0] - first)
    side.origin = (-first, -min(a[0][1] for a in actives))


def orient(name, mos, terminals, level, facing=None):
    """The strip nets of a device left to right: a power terminal on the left, or the net that its neighbour faces."""
    source, drain = terminals["S"], terminals["D"]
    if mos.ng == 2:
        if source not in POWER:
            raise ValueError(f"{name}: a two-finger device needs its shared source on a rail")
        return [source, drain, source]
    if mos.ng != 1:
        raise ValueError(f"{name}: {mos.ng} fingers; the CMOS row draws one or two")
    if facing is not None:
        if drain == facing:
            return [drain, source]
        if source == facing:
            return [source, drain]
    if drain in POWER:
        return [drain, source]
    if source in POWER:
        return [source, drain]
    return [drain, source]


def make_columns(group, devices):
    """Pair the nMOS and pMOS of one gate into columns; a NOR2 gives two, mirrored so that they share strips."""
    nmos = sorted(name for name in devices if devices[name][0].kind == "nmos")
    pmos = sorted(name for name in devices if devices[name][0].kind == "pmos")
    if len(nmos) != len(pmos) or len(nmos) not in (1, 2):
        raise ValueError(f"{group}: {len(nmos)} nMOS and {len(pmos)} pMOS; the CMOS row draws gates of one or two columns")
    pairs = []
    if len(nmos) == 1:
        pairs.append((nmos[0], pmos[0]))
    else:
        for n in nmos:
            gate = devices[n][1]["G"]
            partners = [p for p in pmos if devices[p][1]["G"] == gate]
            if len(partners) != 1:
                raise ValueError(f"{group}: {n} has no single pMOS on its gate net {gate}")
            pairs.append((n, partners[0]))
    columns = []
    for n, p in pairs:
        sides = []
        for name, level in ((n, "n"), (p, "p")):
            mos, terminals = devices[name]
            facing = None
            if columns:
                before = columns[-1].nmos if level == "n" else columns[-1].pmos
                facing = before.strips[-1]
            sides.append(Side(name, mos, terminals, orient(name, mos, terminals, level, facing), level))
        columns.append(Column(group, *sides))
    return columns


def plan_lines(columns, nets_outside):
    """Decide the gap lines of each column: where both devices' strips carry one net, where only one does, or none.

    Strips of neighbouring columns in one gate that carry one net are joined by a bar at their device's level, so
    only the left strip of the pair needs a line. A net that reaches no other gate and no port needs no line.
    """
    bars = []
    for column, after in zip(columns, columns[1:]):
        if column.group != after.group:
            continue
        for level in ("nmos", "pmos"):
            left, right = getattr(column, level), getattr(after, level)
            if left.strips[-1] == right.strips[0] and left.strips[-1] not in POWER:
                bars.append((column, after, level, left.strips[-1]))
    barred = {(id(after), level) for _, after, level, _ in bars}

    for column in columns:
        anchors = []
        for level, side in (("lower", column.nmos), ("upper", column.pmos)):
            for index, (offset, net) in enumerate(zip(side.offsets, side.strips)):
                if net in POWER:
                    continue
                if index == 0 and (id(column), "nmos" if level == "lower" else "pmos") in barred:
                    continue
                if not nets_outside.get(net, False):
                    continue
                anchors.append((offset, net, level))
        for offset, net, level in anchors:
            partner = [a for a in anchors if a[2] != level and a[1] == net]
            if partner and level == "upper":
                continue
            if partner:
                other = partner[0][0]
                inner = min((offset, other), key=abs)
                if abs(offset - other) > 1e-6:
                    outer = other if inner == offset else offset
                    column.jogs.append((inner, outer, "upper" if outer == other else "lower"))
                column.lines.append((inner, net, "full"))
            else:
                column.lines.append((offset, net, level))
        xs = sorted(x for x, _, _ in column.lines)
        for a, b in zip(xs, xs[1:]):
            if b - a < LINE_PITCH - 1e-6:
                raise ValueError(f"{column.group}: two gap lines of {column.nmos.name} lie {b - a:.3f} um apart")
    return bars


def place_pads(column, before=None):
    """Choose a free place for each gate contact: inside beside the gate, else outside the column's lines.

    A lower contact with no inside place takes the line of the column before, where that column's upper contact
    on the same net stands outside its right line.
    """
    n_gate, p_gate = column.nmos.terminals["G"], column.pmos.terminals["G"]
    n_fingers, p_fingers = column.nmos.gates, column.pmos.gates
    if n_fingers != p_fingers and n_gate == p_gate and len(n_fingers) > 1:
        raise ValueError(f"{column.group}: joined gates need their fingers on one pitch")
    fingers = n_fingers
    offsets = column.nmos.offsets + column.pmos.offsets
    inner_left = max(o for o in offsets if o < 0)
    inner_right = min(o for o in offsets if o > fingers[-1])

    def free(x):
        return all(abs(x - line) >= LINE_PITCH - 1e-6 for line, _, _ in column.lines)

    def outside(left):
        xs = [line for line, _, _ in column.lines] + [inner_left if left else inner_right]
        return draw.snap(min(xs) - LINE_PITCH if left else max(xs) + LINE_PITCH)

    wanted = [(n_gate, "lower")] if n_gate == p_gate else [(n_gate, "lower"), (p_gate, "upper")]
    for net, level in wanted:
        order = [inner_left, inner_right] if level == "lower" else [inner_right, inner_left]
        if level == "lower" and n_gate != p_gate and before is not None and not any(free(x) for x in order):
            shared = [pad for pad in before.pads if pad[1] == "upper" and pad[2] == net and pad[0] > 0 and before.group != column.group]
            if shared and not before.nmos.terminals["G"] == before.pmos.terminals["G"]:
                column.shared_left = True
                x = outside(True)
                column.pads.append((x, level, net))
                column.lines.append((x, net, "pad"))
                continue
        for x in order + [outside(level == "lower"), outside(level != "lower")]:
            if free(x):
                break
        else:
            raise ValueError(f"{column.group}: no free place for the gate contact of {net}")
        column.pads.append((x, level, net))
        column.lines.append((x, net, "pad"))


def column_extents(column, without=()):
    """Left and right reach of a column on each layer, relative to its gate centre, leaving out the given pads."""
    extents = {}
    activ = [column.nmos.activ, column.pmos.activ]
    extents["activ"] = (min(a[0] for a in activ), max(a[1] for a in activ))
    shared = set(without) | ({column.pads[0][0]} if column.shared_left else set())
    metal = [(x - LINE / 2, x + LINE / 2) for x, _, _ in column.lines if x not in shared]
    metal += [(min(a, b) - LINE / 2, max(a, b) + LINE / 2) for a, b, _ in column.jogs]
    metal += [(column.nmos.activ[0], column.nmos.activ[1]), (column.pmos.activ[0], column.pmos.activ[1])]
    extents["metal1"] = (min(m[0] for m in metal), max(m[1] for m in metal))
    poly = [column.nmos.poly, column.pmos.poly] + [(x - POLY_PAD / 2, x + POLY_PAD / 2) for x, _, _ in column.pads if x not in shared]
    extents["poly"] = (min(p[0] for p in poly), max(p[1] for p in poly))
    if not without:
        column.extents = extents
    return extents


def place_columns(columns):
    """Set each column's gate centre so that neighbours keep their spaces on every layer."""
    x = 0.0
    for index, column in enumerate(columns):
        if index:
            before = columns[index - 1]
            pitch = max(before.extents[layer][1] - column.extents[layer][0] + space for layer, space in SPACES.items())
            if column.shared_left:
                upper = [pad[0] for pad in before.pads if pad[1] == "upper"][0]
                core = column_extents(before, without=(upper,))
                pitch = max(core[layer][1] - column.extents[layer][0] + space for layer, space in SPACES.items())
                joined = upper - column.pads[0][0]
                if joined < pitch - 1e-6:
                    raise ValueError(f"{column.group}: a shared gate contact needs {pitch:.3f} um of pitch, the contacts give {joined:.3f}")
                pitch = joined
            x = draw.snap(before.x + pitch)
        column.x = x


@dataclass
class Row:
    """Heights of the row once the number of tracks is known."""

    tracks: int

    @property
    def nmos_bottom(self):
        return RAIL + RAIL_TO_ACTIV

    @property
    def nmos_top(self):
        return self.nmos_bottom + 0.7

    def track_y(self, index):
        return draw.snap(self.nmos_top + PAD_REACH + index * TRACK_PITCH)

    @property
    def pmos_bottom(self):
        return draw.snap(self.track_y(max(self.tracks - 1, 0)) + PAD_REACH)

    @property
    def vdd_rail(self):
        bottom = draw.snap(self.pmos_bottom + PMOS_HEIGHT + IMPLANT_OVER + RAIL_TO_ACTIV - (RAIL - TAP) / 2)
        return bottom, bottom + RAIL

    def pad_y(self, level):
        return self.nmos_top + PAD_REACH if level == "lower" else self.pmos_bottom - PAD_REACH


def draw_tap(cell, kind, area):
    """A tap of Activ with contacts under a rail: p+ for the substrate, n+ for the well."""
    rect(cell, layers.ACTIV, area)
    if kind == "p":
        rect(cell, layers.PSD, draw.grow(area, layers.RULES["pSD.c1"]))
    draw.cut_array(cell, "Cont", area, enclosure=0.1)


def draw_cmos(netlist, pcells):
    """Draw a flat CMOS netlist as one row of gates between a VSS rail and a VDD rail.

    Each gate's nMOS sits under its pMOS on one gate line. Gates that share a net are joined by Metal1 lines that
    rise from the contact strips and the gate contacts into the gap between the two device rows, where Metal2
    tracks run between neighbouring gates. Each port ends on a Metal3 pad, where a cell above can reach it.
    """
    devices = devices_of(netlist)
    groups = {}
    for device in netlist.devices:
        groups.setdefault(group_of(device.name), {})[device.name] = devices[device.name]
    if sorted(groups) != sorted(PLACEMENT):
        raise ValueError(f"{netlist.name}: the placement lists {sorted(PLACEMENT)}, the schematic has {sorted(groups)}")

    # Pair each gate's devices into columns and measure them on their gate centre
    columns = []
    for group in PLACEMENT:
        columns += make_columns(group, groups[group])
    for column in columns:
        measure(column.nmos, pcells)
        measure(column.pmos, pcells)

    # Find the nets that must leave their gate
    owners = {}
    for column in columns:
        for side in (column.nmos, column.pmos):
            for net in list(side.strips) + [side.terminals["G"]]:
                owners.setdefault(net, set()).add(column.group)
    outside = {net: len(groups_of) > 1 or net in netlist.ports for net, groups_of in owners.items()}

    # Plan the gap lines and the gate contacts, then space the columns
    bars = plan_lines(columns, outside)
    for index, column in enumerate(columns):
        place_pads(column, columns[index - 1] if index else None)
        column_extents(column)
    place_columns(columns)

    # Gather the lines of each net, and the ports' landings
    pins = {}
    for column in columns:
        for x, net, kind in column.lines:
            pins.setdefault(net, []).append(draw.snap(column.x + x))
    signal_ports = [net for net in netlist.ports if net not in POWER]
    missing = [net for net in signal_ports if net not in pins]
    if missing:
        raise ValueError(f"{netlist.name}: ports {missing} reach no gate")
    for net, xs in pins.items():
        if len(xs) < 2 and net not in netlist.ports:
            raise ValueError(f"{netlist.name}: net {net} reaches one gate line only")
    left_end = min(column.x + column.extents["activ"][0] for column in columns)
    right_end = max(column.x + column.extents["activ"][1] for column in columns)
    landing = choose_landings(netlist.ports, pins, left_end, right_end)

    # Pack the nets into tracks
    spans = {}
    for net, xs in pins.items():
        places = xs + ([landing[net]] if net in landing else [])
        low, high = min(places) - VIA_REACH, max(places) + VIA_REACH
        if high - low < SHORTEST_TRACK:
            middle = (low + high) / 2
            low, high = middle - SHORTEST_TRACK / 2, middle + SHORTEST_TRACK / 2
        spans[net] = (draw.snap(low), draw.snap(high))
    for pair in PAIRS:
        if all(net in spans for net in pair):
            both = (min(spans[net][0] for net in pair), max(spans[net][1] for net in pair))
            for net in pair:
                spans[net] = both
    assigned = assign_rows(spans, PAIRS)
    row = Row(max(assigned.values()) + 1)

    cell = gdstk.Cell(netlist.name)
    made = LayoutCell(cell, [], netlist)

    # Place the devices, nMOS from the row's nMOS line and pMOS from its pMOS line
    placed = {}
    for column in columns:
        for side, y in ((column.nmos, row.nmos_bottom), (column.pmos, row.pmos_bottom)):
            origin = (draw.snap(column.x + side.origin[0]), draw.snap(y + side.origin[1]))
            placed[side.name] = side.mos.place(cell, pcells, origin)

    # Tie the power strips to the rails
    vss = box(left_end - 0.5, 0, right_end + 0.5, RAIL)
    vdd_low, vdd_high = row.vdd_rail
    vdd = box(left_end - 0.5, vdd_low, right_end + 0.5, vdd_high)
    for column in columns:
        for side in (column.nmos, column.pmos):
            for strip, net in zip(placed[side.name].strips, side.strips):
                (x0, y0), (x1, y1) = strip
                if net == "VSS" and side.level == "n":
                    rect(cell, layers.METAL1, box(x0, vss[1][1] - 0.1, x1, y0 + 0.1))
                elif net == "VDD" and side.level == "p":
                    rect(cell, layers.METAL1, box(x0, y1 - 0.1, x1, vdd[0][1] + 0.1))
                elif net in POWER:
                    raise ValueError(f"{netlist.name}: {side.name} has {net} on a device of the other rail")

    # Draw the rails over their taps, and the well over the pMOS and its tap
    rect(cell, layers.METAL1, vss)
    rect(cell, layers.METAL1, vdd)
    inset = (RAIL - TAP) / 2
    draw_tap(cell, "p", box(vss[0][0] + 0.2, inset, vss[1][0] - 0.2, RAIL - inset))
    draw_tap(cell, "n", box(vdd[0][0] + 0.2, vdd_low + inset, vdd[1][0] - 0.2, vdd_high - inset))
    pmos_implants = []
    for column in columns:
        for polygon in pcells.cell(column.pmos.mos.variant).polygons:
            if (polygon.layer, polygon.datatype) == layers.PSD:
                (x0, y0), (x1, y1) = polygon.bounding_box()
                ox, oy = placed[column.pmos.name].origin
                pmos_implants.append(box(x0 + ox, y0 + oy, x1 + ox, y1 + oy))
    implant = box(min(b[0][0] for b in pmos_implants), min(b[0][1] for b in pmos_implants), max(b[1][0] for b in pmos_implants), max(b[1][1] for b in pmos_implants))
    rect(cell, layers.PSD, implant)
    well_bottom = draw.snap(row.pmos_bottom - layers.RULES["NW.c"])
    rect(cell, layers.NWELL, box(min(vdd[0][0], implant[0][0]) - 0.1, well_bottom, max(vdd[1][0], implant[1][0]) + 0.1, vdd_high - inset + WELL_OVER_TAP))
    if well_bottom - row.nmos_top < layers.RULES["NW.d"] - 1e-9:
        raise RuntimeError(f"{netlist.name}: the well comes within {well_bottom - row.nmos_top:.3f} um of the nMOS")

    # Join the strips that neighbouring columns of one gate share
    for column, after, level, net in bars:
        left = placed[getattr(column, level).name].strips[-1]
        right = placed[getattr(after, level).name].strips[0]
        middle = draw.snap((left[0][1] + left[1][1]) / 2)
        rect(cell, layers.METAL1, box(left[0][0], middle - 0.1, right[1][0], middle + 0.1))

    # Draw the gates' poly joins and contacts
    for column in columns:
        draw_gates(cell, column, row)

    # Draw the gap lines, each from its anchor to its track, and the cuts onto the tracks
    track_of = {net: row.track_y(assigned[net]) for net in spans}
    for column in columns:
        for x, net, kind in column.lines:
            x = draw.snap(column.x + x)
            y = track_of[net]
            if kind == "full":
                low, high = row.nmos_top - 0.05, row.pmos_bottom + 0.05
            elif kind == "lower":
                low, high = row.nmos_top - 0.05, y + VIA_REACH
            elif kind == "upper":
                low, high = y - VIA_REACH, row.pmos_bottom + 0.05
            else:
                level = [pad for pad in column.pads if draw.snap(column.x + pad[0]) == x][0][1]
                pad_y = row.pad_y(level)
                low = min(pad_y - CONTACT / 2 - 0.05, y - VIA_REACH)
                high = max(pad_y + CONTACT / 2 + 0.05, y + VIA_REACH)
                # Lengthen a short line away from its own device row, whose strips lie under the pad
                if high - low < SHORTEST_LINE:
                    if level == "lower":
                        high = low + SHORTEST_LINE
                    else:
                        low = high - SHORTEST_LINE
            rect(cell, layers.METAL1, box(x - LINE / 2, low, x + LINE / 2, high))
            draw.cut(cell, "Via1", (x, y))
        for inner, outer, level in column.jogs:
            y = row.nmos_top + 0.15 if level == "lower" else row.pmos_bottom - 0.15
            reach = row.nmos_top - 0.05 if level == "lower" else row.pmos_bottom + 0.05
            a, b = sorted((column.x + inner, column.x + outer))
            rect(cell, layers.METAL1, box(a - LINE / 2, y - LINE / 2, b + LINE / 2, y + LINE / 2))
            x = draw.snap(column.x + outer)
            rect(cell, layers.METAL1, box(x - 0.08, min(y, reach), x + 0.08, max(y, reach)))

    # Draw the tracks, and lift each port to its Metal3 pad
    tracks = {}
    for net, (x0, x1) in spans.items():
        y = track_of[net]
        tracks[net] = rect(cell, layers.METAL2, box(x0, y - TRACK / 2, x1, y + TRACK / 2))
    width, height = PORT_PAD
    for net in netlist.ports:
        x = landing[net]
        if net in POWER:
            rail = vss if net == "VSS" else vdd
            y = draw.snap((rail[0][1] + rail[1][1]) / 2)
            draw.cut(cell, "Via1", (x, y))
            rect(cell, layers.METAL2, box(x - width / 2, y - height / 2, x + width / 2, y + height / 2))
        else:
            y = track_of[net]
        draw.cut(cell, "Via2", (x, y))
        pad = rect(cell, layers.METAL3, box(x - width / 2, y - height / 2, x + width / 2, y + height / 2))
        made.add_port(net, "Metal3", pad)
    made.landing = landing
    made.columns = columns
    made.row = row
    return made


def choose_landings(ports, pins, left_end, right_end):
    """An x for each port's pad: Q and QB at the left end, R and RB at the right end between the two rails, the rest
    on their own lines' span.

    Each net of a pair then has the other on one side and a rail or nothing on the other, so that its riser in the
    top cell meets alike neighbours.
    """
    landing = {}
    for index, net in enumerate(net for net in LEFT_LANDINGS if net in ports):
        landing[net] = draw.snap(left_end + index * LANDING_PITCH)
    for index, net in enumerate(net for net in reversed(RIGHT_LANDINGS) if net in ports):
        landing[net] = draw.snap(right_end - index * LANDING_PITCH)
    taken = list(landing.values())

    def clear(x):
        return all(abs(x - other) >= LANDING_PITCH - 1e-6 for other in taken)

    for net in ports:
        if net in landing:
            continue
        xs = pins.get(net, [left_end, right_end])
        start, step = (min(xs) + max(xs)) / 2, LANDING_PITCH / 2
        for count in range(200):
            x = draw.snap(start + count * step)
            if clear(x) and left_end - 0.5 <= x <= right_end + 0.5:
                break
        else:
            raise ValueError(f"no landing for port {net} within 200 steps")
        landing[net] = x
        taken.append(x)
    return landing


def draw_gates(cell, column, row):
    """Join a column's gates across the gap on poly and put a contact on each gate net."""
    n_side, p_side = column.nmos, column.pmos
    n_fingers = [draw.snap(column.x + g) for g in n_side.gates]
    p_fingers = [draw.snap(column.x + g) for g in p_side.gates]
    end = layers.RULES["Gat.c"]
    joined = n_side.terminals["G"] == p_side.terminals["G"]
    for x, level, net in column.pads:
        x = draw.snap(column.x + x)
        y = row.pad_y(level)
        fingers = n_fingers if level == "lower" else p_fingers
        if joined:
            for n_x, p_x in zip(n_fingers, p_fingers):
                if abs(n_x - p_x) > 1e-6:
                    raise ValueError(f"{column.group}: the gates of {n_side.name} and {p_side.name} are not on one line")
                rect(cell, layers.GATPOLY, box(n_x - GATE_BAR / 2, row.nmos_top + end - 0.05, n_x + GATE_BAR / 2, row.pmos_bottom - end + 0.05))
        else:
            for finger in fingers:
                if level == "lower":
                    rect(cell, layers.GATPOLY, box(finger - GATE_BAR / 2, row.nmos_top + end - 0.05, finger + GATE_BAR / 2, y + POLY_PAD / 2))
                else:
                    rect(cell, layers.GATPOLY, box(finger - GATE_BAR / 2, y - POLY_PAD / 2, finger + GATE_BAR / 2, row.pmos_bottom - end + 0.05))
        # Run the bar from the contact to every finger, down into the end caps, which would otherwise leave a
        # notch under Gat.b beside a long gate
        reach = fingers + [x]
        left = min(reach) - POLY_PAD / 2 if x < min(fingers) else min(reach) - GATE_BAR / 2
        right = max(reach) + POLY_PAD / 2 if x > max(fingers) else max(reach) + GATE_BAR / 2
        if level == "lower":
            rect(cell, layers.GATPOLY, box(left, row.nmos_top + end - 0.05, right, y + POLY_PAD / 2))
        else:
            rect(cell, layers.GATPOLY, box(left, y - POLY_PAD / 2, right, row.pmos_bottom - end + 0.05))
        rect(cell, layers.GATPOLY, box(x - POLY_PAD / 2, y - POLY_PAD / 2, x + POLY_PAD / 2, y + POLY_PAD / 2))
        rect(cell, layers.CONT, box(x - CONTACT / 2, y - CONTACT / 2, x + CONTACT / 2, y + CONTACT / 2))
