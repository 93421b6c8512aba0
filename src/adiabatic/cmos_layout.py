# Layout of the CMOS part from its golden schematic

import gdstk

from sg13layout import draw, layers
from sg13layout.cell import LayoutCell
from sg13layout.draw import box, rect
from sg13layout.guard_ring import WIDTH as RING_WIDTH
from sg13layout.guard_ring import draw_ring

from .stage_layout import COLUMN_WIDTH, RING_MARGIN, STRIP_WIDTH, devices_of, gate_column, merge_implant, strip_columns

CHANNEL_MARGIN = 0.8   # from a ring to the nearest track
DEVICE_GAP = 0.7       # between the Activ spans of two devices in a row
TRACK = 0.3            # one Via2 or Via3 wide; the CMOS nets carry gate charge only
TRACK_SPACE = 0.3
SEGMENT_GAP = 0.5      # between two track segments in one row
SEGMENT_REACH = 0.3    # from the outermost column of a net to the end of its segment
LANDING_START = 1.2    # from the outermost ring to the first landing column
LANDING_PITCH = 0.8
# Ports that land left of the rings, toward stage 1; the others land right, toward stage 3
LEFT_LANDINGS = ("D", "CLK", "Q", "QB")
PIECE_LENGTH = 0.75    # Metal2 and Metal3 pieces of a stack, long enough for the minimum area


def group_of(name):
    """The instance that a flattened device came from (XINPUT_XMASTER_IN_XN gives XINPUT_XMASTER_IN)."""
    return name.rsplit("_", 1)[0] if "_" in name else name


def stack_up(cell, x, low, high):
    """Lift a Metal1 strip from low to high at x to Metal4 with columns of Via1, Via2 and Via3; return the Metal4 box."""
    end = layers.RULES["V1.c1"]
    cuts = draw.cut_column(cell, "Via1", x, low + end, high - end)
    top = max(high, low + PIECE_LENGTH)
    bottom = min(low, top - PIECE_LENGTH)
    for metal, via in ((layers.METAL2, "Via2"), (layers.METAL3, "Via3")):
        rect(cell, metal, box(x - COLUMN_WIDTH / 2, bottom, x + COLUMN_WIDTH / 2, top))
        draw.cut_column(cell, via, x, cuts[0][0][1], cuts[-1][1][1])
    return box(x - COLUMN_WIDTH / 2, bottom, x + COLUMN_WIDTH / 2, top)


def pmos_columns(cell, placed, terminals):
    """Lift each contact strip and the gate bar of a pMOS to Metal4; return (x, top, net) of each column."""
    columns = []
    for index, strip in enumerate(placed.strips):
        (x0, y0), (x1, y1) = strip
        x = draw.snap((x0 + x1) / 2)
        rect(cell, layers.METAL1, box(x - STRIP_WIDTH / 2, y0, x + STRIP_WIDTH / 2, y1))
        metal = stack_up(cell, x, y0, y1)
        columns.append((x, metal[1][1], terminals["S" if index % 2 == 0 else "D"]))

    # Join the gate fingers above the Activ and lift the bar left of it
    bar = placed.gate_strap("top")
    (_, y0), (x1, y1) = bar
    x = draw.snap(placed.active[0][0] - 0.28)
    size = layers.RULES["V1.a"]
    end = layers.RULES["V1.c1"]
    rect(cell, layers.METAL1, box(x - size / 2 - end, y0, x1, y1))
    middle = draw.snap((y0 + y1) / 2)
    for via in ("Via1", "Via2", "Via3"):
        draw.cut(cell, via, (x, middle))
    top = draw.snap(middle + size / 2 + end)
    for metal in (layers.METAL2, layers.METAL3):
        rect(cell, metal, box(x - COLUMN_WIDTH / 2, top - PIECE_LENGTH, x + COLUMN_WIDTH / 2, top))
    columns.append((x, top, terminals["G"]))
    return columns


def place_rows(cell, devices, groups, pcells, pmos_y):
    """Place each group's nMOS at y = 0 and its pMOS at pmos_y from one x; return placed rows and the columns."""
    x = 0.0
    rows = {"nmos": [], "pmos": []}
    columns = {"nmos": [], "pmos": []}
    for group in groups:
        ends = [x]
        for kind, y in (("nmos", 0.0), ("pmos", pmos_y)):
            cursor = x
            for name in group:
                mos, terminals = devices[name]
                if mos.kind != kind:
                    continue
                actives = [p.bounding_box() for p in pcells.cell(mos.variant).polygons if (p.layer, p.datatype) == layers.ACTIV]
                span = max(b[1][0] for b in actives) - min(b[0][0] for b in actives)
                slot = span
                placed = mos.place(cell, pcells, (draw.snap(cursor + (slot - span) / 2), y))
                if kind == "nmos":
                    columns[kind] += strip_columns(cell, placed, terminals)
                    columns[kind].append(gate_column(cell, placed, terminals["G"]))
                else:
                    columns[kind] += pmos_columns(cell, placed, terminals)
                rows[kind].append(placed)
                cursor += slot + DEVICE_GAP
            ends.append(cursor)
        x = max(ends)
    return rows, columns


def assign_rows(spans):
    """Pack net segments into track rows, left edge first; return {net: row}."""
    rows_end = []
    assigned = {}
    for net, (left, right) in sorted(spans.items(), key=lambda item: (item[1][0], item[0])):
        for index, end in enumerate(rows_end):
            if end + SEGMENT_GAP <= left:
                rows_end[index] = right
                assigned[net] = index
                break
        else:
            assigned[net] = len(rows_end)
            rows_end.append(right)
    return assigned


def draw_cmos(netlist, pcells):
    """Draw a flat CMOS netlist: nMOS row at the bottom, pMOS row on top, net tracks on Metal3 in the channel between.

    nMOS terminals rise on Metal2 columns and pMOS terminals fall on Metal4 columns, so the two never meet. Each port's
    track runs on to a landing column beside the rings, where a cell above can reach it on Metal4.
    """
    devices = devices_of(netlist)
    order = []
    for device in netlist.devices:
        group = group_of(device.name)
        if group not in order:
            order.append(group)
    groups = [[device.name for device in netlist.devices if group_of(device.name) == group] for group in order]

    # Find the columns' x and the pMOS outline from a trial placement
    trial = gdstk.Cell(netlist.name + "_trial")
    rows, columns = place_rows(trial, devices, groups, pcells, 0.0)
    n_low = min(p.bbox[0][1] for p in rows["nmos"]) - 0.6
    n_high = max(p.bbox[1][1] for p in rows["nmos"])
    p_low = min(p.bbox[0][1] for p in rows["pmos"])
    p_high = max(p.bbox[1][1] for p in rows["pmos"]) + 0.6
    left = min(p.bbox[0][0] for row in rows.values() for p in row)
    right = max(p.bbox[1][0] for row in rows.values() for p in row)

    # Span each net over its columns, and each port on to its landing column
    ring_left = draw.snap(left - RING_MARGIN - RING_WIDTH)
    ring_right = draw.snap(right + RING_MARGIN + RING_WIDTH)
    ring_columns = {"VSS": ring_left + RING_WIDTH / 2, "VDD": ring_left + RING_WIDTH / 2}
    xs = {}
    for x, _, net in columns["nmos"] + columns["pmos"]:
        xs.setdefault(net, []).append(x)
    for net, x in ring_columns.items():
        xs.setdefault(net, []).append(x)
    left_ports = [net for net in netlist.ports if net in LEFT_LANDINGS]
    right_ports = [net for net in netlist.ports if net not in LEFT_LANDINGS]
    landing = {net: draw.snap(ring_left - LANDING_START - index * LANDING_PITCH) for index, net in enumerate(reversed(left_ports))}
    landing.update({net: draw.snap(ring_right + LANDING_START + index * LANDING_PITCH) for index, net in enumerate(right_ports)})
    spans = {}
    for net, places in xs.items():
        places = places + ([landing[net]] if net in landing else [])
        spans[net] = (min(places) - SEGMENT_REACH, max(places) + SEGMENT_REACH)
    missing = set(netlist.ports) - set(spans)
    if missing:
        raise ValueError(f"{netlist.name}: ports {sorted(missing)} reach no device")
    assigned = assign_rows(spans)

    # Stack the nMOS ring, the channel and the pMOS ring
    n_ring_top = n_high + RING_MARGIN + RING_WIDTH
    channel = n_ring_top + CHANNEL_MARGIN
    row_count = max(assigned.values()) + 1
    channel_top = channel + row_count * (TRACK + TRACK_SPACE) - TRACK_SPACE + CHANNEL_MARGIN
    pmos_y = draw.snap(channel_top + RING_WIDTH + RING_MARGIN - p_low)

    cell = gdstk.Cell(netlist.name)
    made = LayoutCell(cell, [], netlist)
    rows, columns = place_rows(cell, devices, groups, pcells, pmos_y)
    merge_implant(cell, pcells, rows["pmos"])
    n_outer = draw_ring(cell, "p", box(left - RING_MARGIN, n_low - RING_MARGIN, right + RING_MARGIN, n_high + RING_MARGIN))
    p_outer = draw_ring(cell, "n", box(left - RING_MARGIN, pmos_y + p_low - RING_MARGIN, right + RING_MARGIN, pmos_y + p_high + RING_MARGIN))
    if abs(n_outer[1][1] - n_ring_top) > 1e-6 or abs(p_outer[0][1] - channel_top) > 1e-6:
        raise RuntimeError(f"{netlist.name}: the rings do not meet the channel as planned")

    # Tie the rings at their left side, the p+ ring from its top and the n+ ring from its bottom
    end = layers.RULES["V1.c1"]
    x = ring_columns["VSS"]
    cuts = draw.cut_column(cell, "Via1", x, n_ring_top - 0.6 - RING_WIDTH, n_ring_top - end)
    columns["nmos"].append((x, cuts[0][0][1] - end, "VSS"))
    bottom = p_outer[0][1]
    metal = stack_up(cell, x, bottom, bottom + RING_WIDTH + 0.6)
    columns["pmos"].append((x, metal[1][1], "VDD"))

    # Draw the track segments
    tracks = {}
    for net, (x0, x1) in spans.items():
        y = channel + assigned[net] * (TRACK + TRACK_SPACE)
        tracks[net] = rect(cell, layers.METAL3, box(x0, y, x1, y + TRACK))

    # Run each column into its net's track
    enclosure = layers.RULES["Vn.c"]
    for kind, via, metal in (("nmos", "Via2", layers.METAL2), ("pmos", "Via3", layers.METAL4)):
        for x, start, net in columns[kind]:
            (_, ty0), (_, ty1) = tracks[net]
            cuts = draw.cut_column(cell, via, x, ty0 + enclosure, ty1 - enclosure)
            if kind == "nmos":
                rect(cell, metal, box(x - COLUMN_WIDTH / 2, start, x + COLUMN_WIDTH / 2, cuts[-1][1][1] + layers.RULES["Vn.c1"]))
            else:
                rect(cell, metal, box(x - COLUMN_WIDTH / 2, cuts[0][0][1] - layers.RULES["Vn.c1"], x + COLUMN_WIDTH / 2, start))

    # Label each port on its track, ending at its landing column
    for net in netlist.ports:
        made.add_port(net, "Metal3", tracks[net])
    made.landing = landing
    return made
