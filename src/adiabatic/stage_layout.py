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

COLUMN_PITCH = 0.5   # Metal3 stubs: 0.2 um wide at 0.3 um space
DEVICE_GAP = 0.6     # between the Activ spans of two devices in a row
RING_MARGIN = 0.6    # from the devices to the inside of their guard ring
TRACK_SPACE = 0.3
SIGNAL_TRACK = 0.4
RAIL_TRACK = 0.8
KIT_MOS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
BODY = {"nmos": "VSS", "pmos": "VDD"}


@dataclass
class Placement:
    """Hand placement of one cell: device names left to right, nMOS row first, and the order of the net tracks."""

    nmos: list
    pmos: list
    tracks: list
    rails: tuple = ("PHI", "VDD", "VSS")


PLACEMENTS = {
    "stage3": Placement(
        nmos=["XNC_T", "XND_T", "XND_F", "XNC_F"],
        pmos=["XPC_T", "XPC_F"],
        tracks=["VSS", "CT", "DT", "OT", "PHI", "OF", "DF", "CF", "VDD"],
    ),
}


def devices_of(netlist):
    """Kit MOS devices of a schematic by instance name, with their nets."""
    found = {}
    for device in netlist.devices:
        if device.model not in KIT_MOS:
            raise ValueError(f"{netlist.name}: {device.name} is a {device.model}, which the stage layout does not draw")
        kind = KIT_MOS[device.model]
        drain, gate, source, body = device.nets
        if body != BODY[kind]:
            raise ValueError(f"{netlist.name}: {device.name} has its body on {body}, but its guard ring is {BODY[kind]}")
        mos = Mos(kind, value(device.params["w"]) * 1e6, value(device.params.get("l", "0.13u")) * 1e6, int(device.params.get("ng", 1)))
        found[device.name] = (mos, {"D": drain, "G": gate, "S": source})
    return found


def gate_track(cell, placed):
    """Lift the gate strap to a Metal2 track under the device."""
    bar = placed.gate_strap("bottom")
    (x0, y0), (x1, _) = bar
    size = layers.RULES["V1.a"]
    cut = rect(cell, layers.VIA1, box(x0 + 0.05, y0 + 0.01, x0 + 0.05 + size, y0 + 0.01 + size))
    return box(min(x0, placed.active[0][0]), cut[0][1] - 0.005, max(x1, placed.active[1][0]), cut[1][1] + 0.005)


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
    stubs = []
    x = 0.0
    rings = []
    for kind, names in (("nmos", placement.nmos), ("pmos", placement.pmos)):
        start = x
        row = []
        for name in names:
            mos, terminals = devices[name]
            actives = [p.bounding_box() for p in pcells.cell(mos.variant).polygons if (p.layer, p.datatype) == layers.ACTIV]
            span = max(b[1][0] for b in actives) - min(b[0][0] for b in actives)
            slot = max(span, 3 * COLUMN_PITCH)
            placed = mos.place(cell, pcells, (draw.snap(x + (slot - span) / 2), 0.0))
            tracks = placed.tracks("top")
            tracks["G"] = gate_track(cell, placed)
            middle = (placed.active[0][0] + placed.active[1][0]) / 2
            for offset, terminal in zip((-1, 0, 1), ("G", "D", "S")):
                column = draw.snap(middle + offset * COLUMN_PITCH)
                (tx0, ty0), (tx1, ty1) = tracks[terminal]
                # Stretch the Metal2 track over its column
                track = rect(cell, layers.METAL2, box(min(tx0, column - 0.15), ty0, max(tx1, column + 0.15), ty1))
                stubs.append((column, track, terminals[terminal]))
            row.append(placed)
            x += slot + DEVICE_GAP
        if kind == "pmos":
            # Merge the devices' pSD, which would leave notches under 0.31 um between them
            implants = []
            for placed in row:
                ox, oy = placed.origin
                for polygon in pcells.cell(placed.device.variant).polygons:
                    if (polygon.layer, polygon.datatype) == layers.PSD:
                        (x0, y0), (x1, y1) = polygon.bounding_box()
                        implants.append(((x0 + ox, y0 + oy), (x1 + ox, y1 + oy)))
            rect(cell, layers.PSD, box(min(b[0][0] for b in implants), min(b[0][1] for b in implants), max(b[1][0] for b in implants), max(b[1][1] for b in implants)))
        low = min(p.bbox[0][1] for p in row) - 0.6
        high = max(p.bbox[1][1] for p in row)
        inner = box(start - RING_MARGIN, low - RING_MARGIN, x - DEVICE_GAP + RING_MARGIN, high + RING_MARGIN)
        outer = draw_ring(cell, "p" if kind == "nmos" else "n", inner)
        rings.append((BODY[kind], outer))
        x = outer[1][0] + 1.5 + RING_WIDTH

    # Tie each ring up to Metal2 at its top left corner
    for net, outer in rings:
        (ox0, _), (_, oy1) = outer
        pad = rect(cell, layers.METAL2, box(ox0 + 0.05, oy1 - 0.34, ox0 + 0.55, oy1 - 0.02))
        rect(cell, layers.VIA1, box(ox0 + 0.1, oy1 - 0.28, ox0 + 0.29, oy1 - 0.09))
        stubs.append((draw.snap(ox0 + 0.3), pad, net))

    # Net tracks on Metal4 above everything
    left = min(outer[0][0] for _, outer in rings) - 0.5
    right = max(outer[1][0] for _, outer in rings) + 0.5
    top = max(outer[1][1] for _, outer in rings) + 1.0
    track_boxes = {}
    y = top
    for net in placement.tracks:
        height = RAIL_TRACK if net in placement.rails else SIGNAL_TRACK
        track_boxes[net] = rect(cell, layers.METAL4, box(left, y, right, y + height))
        y += height + TRACK_SPACE

    # Metal3 stub from each terminal up to its net's track
    for column, track, net in stubs:
        (_, ty0), (_, ty1) = track
        (_, ny0), (_, ny1) = track_boxes[net]
        size = layers.RULES["Vn.a"]
        middle = (ty0 + ty1) / 2
        lower = rect(cell, layers.VIA2, box(column - size / 2, middle - size / 2, column + size / 2, middle + size / 2))
        netmid = (ny0 + ny1) / 2
        upper = rect(cell, layers.VIA3, box(column - size / 2, netmid - size / 2, column + size / 2, netmid + size / 2))
        rect(cell, layers.METAL3, box(column - 0.1, lower[0][1] - 0.05, column + 0.1, upper[1][1] + 0.05))

    for net in netlist.ports:
        if net not in track_boxes:
            raise ValueError(f"{netlist.name}: port {net} has no track")
        made.add_port(net, "Metal4", track_boxes[net])
    return made
