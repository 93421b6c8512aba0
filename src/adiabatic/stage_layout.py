# Layout of an adiabatic stage from its golden schematic

import math
from dataclasses import dataclass

import gdstk

from sg13layout import draw, layers
from sg13layout.cell import LayoutCell
from sg13layout.draw import box, rect
from sg13layout.guard_ring import WIDTH as RING_WIDTH
from sg13layout.guard_ring import draw_ring
from sg13layout.mos import Mos

from .spice_reader import value
from .symmetry import RAIL_PAIRS

COLUMN_WIDTH = 0.2   # Metal2 columns, one over each contact strip
STRIP_WIDTH = 0.21   # Metal1 of a contact strip widened for its Via1 column
GATE_OFFSET = 0.28   # from the Activ's left edge to the centre of the gate column
DEVICE_GAP = 0.8     # between the Activ spans of two devices in a row
RING_MARGIN = 0.8    # from the device slots to the inside of their guard ring
RING_GAP = 1.5       # between the two rings
TRACK_SPACE = 0.3
RAIL_TRACK = 1.05    # three Via2 rows: the nets that carry the load current
SIGNAL_TRACK = 0.65  # two Via2 rows
HEAVY_RISER_HALF = 0.4
KIT_MOS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
BODY = {"nmos": "VSS", "pmos": "VDD"}


@dataclass
class Placement:
    """Hand placement of the T half of a stage: device names from the outer edge in, and the track levels from the
    devices up, each named by its net in the T half. The F half is its mirror image with the rails exchanged."""

    nmos: list
    pmos: list
    tracks: list


# A supply lies between the rails of neighbouring stages, whose data differ, and PHI between a rail and its partner
LEVELS = ["DT", "VSS", "CT", "VDD", "OT", "PHI", "OF"]

PLACEMENTS = {
    "stage1": Placement(nmos=["XNH_T", "XNC_T", "XND_T"], pmos=["XPC_T"], tracks=LEVELS),
    "stage2": Placement(nmos=["XNH_T", "XNC_T", "XND_T"], pmos=["XPC_T"], tracks=LEVELS),
    "stage3": Placement(nmos=["XNC_T", "XND_T"], pmos=["XPC_T"], tracks=LEVELS),
}


SIZES = ("w", "l", "ng")


def sizes_of(netlist, device):
    """The width and length in um and the finger count of a MOS instance; each must be set once, and nothing else."""
    params = {}
    for key, text in device.params.items():
        if key.lower() in params:
            raise ValueError(f"{netlist.name}: {device.name} sets {key.lower()} twice")
        params[key.lower()] = text
    missing = [key for key in SIZES if key not in params]
    extra = sorted(set(params) - set(SIZES))
    if missing or extra:
        raise ValueError(f"{netlist.name}: {device.name} must set exactly w, l and ng; missing {missing}, unknown {extra}")
    fingers = value(params["ng"])
    if fingers != int(fingers) or fingers < 1:
        raise ValueError(f"{netlist.name}: {device.name} has ng={params['ng']}, which is no finger count")
    return value(params["w"]) * 1e6, value(params["l"]) * 1e6, int(fingers)


def devices_of(netlist):
    """Kit MOS devices of a schematic by instance name, with their nets."""
    found = {}
    for device in netlist.devices:
        if device.model.lower() not in KIT_MOS:
            raise ValueError(f"{netlist.name}: {device.name} is a {device.model}, which the stage layout does not draw")
        kind = KIT_MOS[device.model.lower()]
        drain, gate, source, body = device.nets
        if body != BODY[kind]:
            raise ValueError(f"{netlist.name}: {device.name} has its body on {body}, but its guard ring is {BODY[kind]}")
        width, length, fingers = sizes_of(netlist, device)
        found[device.name] = (Mos(kind, width, length, fingers), {"D": drain, "G": gate, "S": source})
    return found


def strip_columns(cell, placed, terminals):
    """Widen each contact strip, stack Via1 cuts along it and start a Metal2 column; return (x, bottom, net) of each."""
    columns = []
    for index, strip in enumerate(placed.strips):
        (x0, y0), (x1, y1) = strip
        x = draw.snap((x0 + x1) / 2)
        net = terminals["S" if index % 2 == 0 else "D"]
        rect(cell, layers.METAL1, box(x - STRIP_WIDTH / 2, y0, x + STRIP_WIDTH / 2, y1))
        end = layers.RULES["V1.c1"]
        cuts = draw.cut_column(cell, "Via1", x, y0 + end, y1 - end)
        if len(cuts) < 2:
            raise ValueError(f"{cell.name}: a strip of {y1 - y0:.2f} um holds only one Via1")
        columns.append((x, cuts[0][0][1] - end, net))
    return columns


def gate_column(cell, placed, net):
    """Join the gate fingers, run their Metal1 bar left of the Activ and lift it there; return (x, bottom, net)."""
    bar = placed.gate_strap("bottom")
    (_, y0), (x1, y1) = bar
    x = draw.snap(placed.active[0][0] - GATE_OFFSET)
    size = layers.RULES["V1.a"]
    end = layers.RULES["V1.c1"]
    rect(cell, layers.METAL1, box(x - size / 2 - end, y0, x1, y1))
    cut = draw.cut(cell, "Via1", (x, (y0 + y1) / 2))
    return (x, cut[0][1] - end, net)


def ring_column(cell, outer, net):
    """Lift a ring at its left side with a column of Via1 cuts; return (x, bottom, net)."""
    (x0, _), (_, y1) = outer
    x = draw.snap(x0 + RING_WIDTH / 2)
    end = layers.RULES["V1.c1"]
    cuts = draw.cut_column(cell, "Via1", x, y1 - RING_WIDTH - 0.6, y1 - end)
    return (x, cuts[0][0][1] - end, net)


def merge_implant(cell, pcells, row):
    """Cover a pMOS row with one pSD box, which would leave notches under 0.31 um between devices."""
    implants = []
    for placed in row:
        ox, oy = placed.origin
        for polygon in pcells.cell(placed.device.variant).polygons:
            if (polygon.layer, polygon.datatype) == layers.PSD:
                (x0, y0), (x1, y1) = polygon.bounding_box()
                implants.append(((x0 + ox, y0 + oy), (x1 + ox, y1 + oy)))
    rect(cell, layers.PSD, box(min(b[0][0] for b in implants), min(b[0][1] for b in implants), max(b[1][0] for b in implants), max(b[1][1] for b in implants)))


TRUE_RAILS = tuple(true for true, _ in RAIL_PAIRS)
PARTNERS = {net: other for pair in RAIL_PAIRS for net, other in (pair, pair[::-1])}
AXIS_GAP = 1.5        # between the two pMOS rings, which face each other across the axis
SPLIT_GAP = 0.6       # between the T and F parts of a split track
CROSS_OFFSET = 0.8    # from the axis to the verticals that carry each rail to its far level
CROSS_WIDTH = 0.3
CROSS_PAD = 0.4      # Metal4 and Metal5 under each cut of the crossing, for the area rule
RISER_PITCH = 1.4     # between the landings of the top cell's risers
RISER_MARGIN = 1.2    # from the crossing to the nearest landing
LANDING_ORDER = ("OT", "PHI", "CT", "VSS", "DT", "VDD")   # from the axis outward


def partner(net):
    """The net that the mirror image of a T-half net carries; supplies and PHI map to themselves."""
    return PARTNERS.get(net, net)


def mirrored(area, axis):
    (x0, y0), (x1, y1) = area
    return box(2 * axis - x1, y0, 2 * axis - x0, y1)


def draw_half(netlist, pcells, placement, devices):
    """Draw the T half into a scratch cell: both rows in their rings, columns into the track levels.

    Returns the scratch cell, the right edge of the half's rings and its Metal2 columns as (x, bottom, net).
    """
    half = gdstk.Cell(f"{netlist.name}_half")
    columns = []
    x = 0.0
    right = 0.0
    for kind, names in (("nmos", placement.nmos), ("pmos", placement.pmos)):
        start = x
        row = []
        for name in names:
            mos, terminals = devices[name]
            if mos.kind != kind:
                raise ValueError(f"{netlist.name}: {name} is {mos.kind}, placed in the {kind} row")
            actives = [p.bounding_box() for p in pcells.cell(mos.variant).polygons if (p.layer, p.datatype) == layers.ACTIV]
            span = max(b[1][0] for b in actives) - min(b[0][0] for b in actives)
            slot = max(span, 1.5)
            placed = mos.place(half, pcells, (draw.snap(x + (slot - span) / 2), 0.0))
            columns += strip_columns(half, placed, terminals)
            columns.append(gate_column(half, placed, terminals["G"]))
            row.append(placed)
            x += slot + DEVICE_GAP
        if kind == "pmos":
            merge_implant(half, pcells, row)
        low = min(p.bbox[0][1] for p in row) - 0.6
        high = max(p.bbox[1][1] for p in row)
        inner = box(start - RING_MARGIN, low - RING_MARGIN, x - DEVICE_GAP + RING_MARGIN, high + RING_MARGIN)
        outer = draw_ring(half, "p" if kind == "nmos" else "n", inner)
        columns.append(ring_column(half, outer, BODY[kind]))
        right = outer[1][0]
        x = right + RING_GAP + RING_WIDTH + RING_MARGIN
    return half, right, columns


def add_mirrored(cell, half, axis):
    """Add the scratch half as drawn and as its mirror image about x = axis, flat but for the device references."""
    for polygon in half.polygons:
        cell.add(polygon.copy())
        image = polygon.copy()
        image.mirror((axis, 0), (axis, 1))
        cell.add(image)
    for reference in half.references:
        ox, oy = reference.origin
        cell.add(gdstk.Reference(reference.cell, (ox, oy)))
        cell.add(gdstk.Reference(reference.cell, (draw.snap(2 * axis - ox), oy), rotation=math.pi, x_reflection=True))


def draw_stage(netlist, pcells, placement=None):
    """Draw a stage as two mirror halves about a vertical axis, so that each rail of a pair meets alike wiring.

    The T half holds its nMOS row and its pMOS row, each in its own ring, and the F half is its mirror image. The
    rails run on Metal3 levels above the rings: PHI, VDD and VSS full width, each rail level split at the axis into
    its T part (left) and F part (right). Each rail has two levels, its own and, on the far side, the level of the
    gates that it drives there, and a crossing at the axis joins them, OT on Metal4 and OF on Metal5.
    """
    placement = placement or PLACEMENTS[netlist.name]
    devices = devices_of(netlist)
    placed_names = placement.nmos + placement.pmos
    true_half = [name for name in devices if name.upper().endswith("_T")]
    if sorted(placed_names) != sorted(true_half):
        raise ValueError(f"{netlist.name}: placement lists {sorted(placed_names)}, the T half of the schematic has {sorted(true_half)}")
    extra = [name for name in devices if name not in true_half and f"{name[:-2]}_T" not in devices]
    if extra or len(devices) != 2 * len(true_half):
        raise ValueError(f"{netlist.name}: every device must have a partner in the other half; unpaired: {sorted(extra)}")
    nets = {net for name in true_half for net in devices[name][1].values()}
    missing = (nets | {"VDD", "VSS"}) - set(placement.tracks)
    if missing:
        raise ValueError(f"{netlist.name}: no track for nets {sorted(missing)}")
    if not {"OT", "OF"} <= set(placement.tracks):
        raise ValueError(f"{netlist.name}: the levels need both OT and OF for the crossing")
    uncrossed = sorted(net for net in nets if partner(net) != net and net not in TRUE_RAILS and net != "OF")
    if uncrossed:
        raise ValueError(f"{netlist.name}: the T half uses {', '.join(uncrossed)}, but only OT and OF cross at the axis")
    cell = gdstk.Cell(netlist.name)
    made = LayoutCell(cell, [], netlist)

    # Draw the T half and place its mirror image
    half, rings_right, columns = draw_half(netlist, pcells, placement, devices)
    axis = draw.snap(rings_right + AXIS_GAP / 2)
    left = min(polygon.bounding_box()[0][0] for polygon in half.polygons) - 0.5
    for reference in half.references:
        left = min(left, reference.bounding_box()[0][0] - 0.5)
    left = draw.snap(left)

    # Stack the track levels above the rings, T parts ending short of the axis
    heavy = {net for name in true_half for terminal, net in devices[name][1].items() if terminal != "G"} - {"VDD", "VSS"}
    y = max(polygon.bounding_box()[1][1] for polygon in half.polygons) + 1.0
    levels = {}
    for net in placement.tracks:
        height = RAIL_TRACK if net in heavy else SIGNAL_TRACK
        end = axis if partner(net) == net else axis - SPLIT_GAP / 2
        levels[net] = rect(half, layers.METAL3, box(left, y, end, y + height))
        y = draw.snap(y + height + TRACK_SPACE)

    # Run a Metal2 column from each terminal up into its level
    for x, bottom, net in columns:
        (_, ty0), (_, ty1) = levels[net]
        enclosure = layers.RULES["Vn.c"]
        cuts = draw.cut_column(half, "Via2", x, ty0 + enclosure, ty1 - enclosure)
        if len(cuts) < 2:
            raise ValueError(f"{netlist.name}: the {net} track holds only one Via2")
        top = cuts[-1][1][1] + layers.RULES["Vn.c1"]
        rect(half, layers.METAL2, box(x - COLUMN_WIDTH / 2, bottom, x + COLUMN_WIDTH / 2, top))
    add_mirrored(cell, half, axis)

    # Cross each rail over to its far level at the axis, OT on Metal4 and OF on Metal5
    own, far = levels["OT"], levels["OF"]
    inner_x, outer_x = draw.snap(axis - CROSS_OFFSET), draw.snap(axis + CROSS_OFFSET)
    own_y = draw.snap((own[0][1] + own[1][1]) / 2)
    far_y = draw.snap((far[0][1] + far[1][1]) / 2)
    bend = draw.snap((own_y + far_y) / 2)
    line = CROSS_WIDTH / 2
    pad = CROSS_PAD / 2
    if bend - line - (own_y + pad) < layers.RULES["Mn.b"] or far_y - pad - (bend + line) < layers.RULES["Mn.b"]:
        raise ValueError(f"{netlist.name}: the levels of OT and OF are too close for the crossing")
    rect(cell, layers.METAL4, box(inner_x - line, own_y - pad, inner_x + line, bend + line))
    rect(cell, layers.METAL4, box(inner_x - line, bend - line, outer_x + line, bend + line))
    rect(cell, layers.METAL4, box(outer_x - line, bend - line, outer_x + line, far_y + pad))
    rect(cell, layers.METAL4, box(inner_x - pad, own_y - pad, inner_x + pad, own_y + pad))
    rect(cell, layers.METAL4, box(outer_x - pad, far_y - pad, outer_x + pad, far_y + pad))
    draw.cut(cell, "Via3", (inner_x, own_y))
    draw.cut(cell, "Via3", (outer_x, far_y))
    for x, y in ((outer_x, own_y), (inner_x, far_y)):
        rect(cell, layers.METAL4, box(x - pad, y - pad, x + pad, y + pad))
        rect(cell, layers.METAL5, box(x - pad, y - pad, x + pad, y + pad))
        draw.cut(cell, "Via3", (x, y))
        draw.cut(cell, "Via4", (x, y))
    rect(cell, layers.METAL5, box(inner_x - line, own_y - line, outer_x + line, own_y + line))
    rect(cell, layers.METAL5, box(inner_x - line, own_y - line, inner_x + line, far_y + line))

    # Label each port on its own level, an F rail on the mirror image of its partner's
    for net in netlist.ports:
        if partner(net) == net and net in levels:
            (x0, y0), (_, y1) = levels[net]
            area = box(x0, y0, 2 * axis - x0, y1)
        elif net in TRUE_RAILS and net in levels:
            area = levels[net]
        elif partner(net) in TRUE_RAILS and partner(net) in levels:
            area = mirrored(levels[partner(net)], axis)
        else:
            raise ValueError(f"{netlist.name}: port {net} has no track")
        made.add_port(net, "Metal3", area)

    # Offer the top cell one landing for each rail in its own half and one in each half for the other nets
    order = [net for net in LANDING_ORDER if net in netlist.ports]
    order += [net for net in netlist.ports if net not in order and (partner(net) == net or net in TRUE_RAILS)]
    places = [draw.snap(axis - CROSS_OFFSET - RISER_MARGIN - index * RISER_PITCH) for index in range(len(order) + 1)]
    if places[-1] < left + 0.6 + HEAVY_RISER_HALF:
        raise ValueError(f"{netlist.name}: the half is too narrow for its risers")
    made.landing = {}
    for net, x in zip(order, places):
        made.landing[net] = (x, draw.snap(2 * axis - x)) if partner(net) == net else (x,)
        if partner(net) != net:
            made.landing[partner(net)] = (draw.snap(2 * axis - x),)
    made.exit_landing = {"OT": places[-1], "OF": draw.snap(2 * axis - places[-1])}
    made.axis = axis
    return made
