# Layout of an adiabatic stage from its golden schematic

from dataclasses import dataclass

import gdstk

from sg13layout import draw, layers
from sg13layout.cell import LayoutCell
from sg13layout.draw import box, rect
from sg13layout.guard_ring import WIDTH as RING_WIDTH
from sg13layout.guard_ring import draw_ring
from sg13layout.mos import Mos

from .spice_reader import value

COLUMN_WIDTH = 0.2   # Metal2 columns, one over each contact strip
STRIP_WIDTH = 0.21   # Metal1 of a contact strip widened for its Via1 column
GATE_OFFSET = 0.28   # from the Activ's left edge to the centre of the gate column
DEVICE_GAP = 0.8     # between the Activ spans of two devices in a row
RING_MARGIN = 0.8    # from the device slots to the inside of their guard ring
RING_GAP = 1.5       # between the two rings
TRACK_SPACE = 0.3
RAIL_TRACK = 1.05    # three Via2 rows: the nets that carry the load current
SIGNAL_TRACK = 0.65  # two Via2 rows
KIT_MOS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
BODY = {"nmos": "VSS", "pmos": "VDD"}


@dataclass
class Placement:
    """Hand placement of one cell: device names left to right, nMOS row first, and the net tracks from the devices up."""

    nmos: list
    pmos: list
    tracks: list


# The tracks mirror about PHI, with VSS and VDD at the two ends, so that each rail of a pair sees alike neighbours
SYMMETRIC_TRACKS = ["VSS", "DT", "CT", "OT", "PHI", "OF", "CF", "DF", "VDD"]

HELD = Placement(
    nmos=["XNH_T", "XNC_T", "XND_T", "XND_F", "XNC_F", "XNH_F"],
    pmos=["XPC_T", "XPC_F"],
    tracks=SYMMETRIC_TRACKS,
)

PLACEMENTS = {
    "stage1": HELD,
    "stage2": HELD,
    "stage3": Placement(
        nmos=["XNC_T", "XND_T", "XND_F", "XNC_F"],
        pmos=["XPC_T", "XPC_F"],
        tracks=SYMMETRIC_TRACKS,
    ),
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


def draw_stage(netlist, pcells, placement=None):
    """Draw a stage: nMOS row in a p+ ring, pMOS row in an n+ ring beside it, net tracks on Metal4 above."""
    placement = placement or PLACEMENTS[netlist.name]
    devices = devices_of(netlist)
    placed_names = placement.nmos + placement.pmos
    if sorted(placed_names) != sorted(devices):
        raise ValueError(f"{netlist.name}: placement lists {sorted(placed_names)}, schematic has {sorted(devices)}")
    nets = {net for _, terminals in devices.values() for net in terminals.values()}
    missing = (nets | {"VDD", "VSS"}) - set(placement.tracks)
    if missing:
        raise ValueError(f"{netlist.name}: no track for nets {sorted(missing)}")
    cell = gdstk.Cell(netlist.name)
    made = LayoutCell(cell, [], netlist)

    # Place both rows
    columns = []
    x = 0.0
    rings = []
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
            placed = mos.place(cell, pcells, (draw.snap(x + (slot - span) / 2), 0.0))
            columns += strip_columns(cell, placed, terminals)
            columns.append(gate_column(cell, placed, terminals["G"]))
            row.append(placed)
            x += slot + DEVICE_GAP
        if kind == "pmos":
            merge_implant(cell, pcells, row)
        low = min(p.bbox[0][1] for p in row) - 0.6
        high = max(p.bbox[1][1] for p in row)
        inner = box(start - RING_MARGIN, low - RING_MARGIN, x - DEVICE_GAP + RING_MARGIN, high + RING_MARGIN)
        outer = draw_ring(cell, "p" if kind == "nmos" else "n", inner)
        rings.append((BODY[kind], outer))
        columns.append(ring_column(cell, outer, BODY[kind]))
        x = outer[1][0] + RING_GAP + RING_WIDTH + RING_MARGIN

    # Net tracks on Metal3 above everything
    heavy = {net for _, terminals in devices.values() for terminal, net in terminals.items() if terminal != "G"} - {"VDD", "VSS"}
    left = min(outer[0][0] for _, outer in rings) - 0.5
    right = max(outer[1][0] for _, outer in rings) + 0.5
    y = max(outer[1][1] for _, outer in rings) + 1.0
    track_boxes = {}
    for net in placement.tracks:
        height = RAIL_TRACK if net in heavy else SIGNAL_TRACK
        track_boxes[net] = rect(cell, layers.METAL3, box(left, y, right, y + height))
        y += height + TRACK_SPACE

    # Metal2 column from each terminal up into its net's track
    for x, bottom, net in columns:
        (_, ty0), (_, ty1) = track_boxes[net]
        enclosure = layers.RULES["Vn.c"]
        cuts = draw.cut_column(cell, "Via2", x, ty0 + enclosure, ty1 - enclosure)
        if len(cuts) < 2:
            raise ValueError(f"{netlist.name}: the {net} track holds only one Via2")
        top = cuts[-1][1][1] + layers.RULES["Vn.c1"]
        rect(cell, layers.METAL2, box(x - COLUMN_WIDTH / 2, bottom, x + COLUMN_WIDTH / 2, top))

    for net in netlist.ports:
        if net not in track_boxes:
            raise ValueError(f"{netlist.name}: port {net} has no track")
        made.add_port(net, "Metal3", track_boxes[net])
    return made
