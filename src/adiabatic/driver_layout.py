# Top cells of the driver: adiabatic_driver and driver_bit

import math

import gdstk

from sg13layout import draw, layers
from sg13layout.cell import LayoutCell
from sg13layout.draw import box, rect

from .cmos_layout import assign_rows
from .stage_layout import mirrored
from .wiring import PAIRS as RAIL_PAIRS

RAILS = ["PHI1", "PHI2", "PHI3", "PHI4", "VDD", "VSS"]
# The CMOS part sits between stage 1, which takes Q and QB, and stage 3, which takes R and RB,
# because those nets switch with the data and R or RB with every period
ORDER = ["XS1", "XCMOS", "XS3", "XS2"]
EXIT_OVER = "XS3"
HEAVY = {"PHI1", "PHI2", "PHI3", "OT1", "OF1", "OT2", "OF2", "OUT", "OUTB"}
EXITS = ["OUT", "OUTB"]
PAIRS = {net: other for pair in RAIL_PAIRS["adiabatic_driver"] for net, other in (pair, pair[::-1])}
CELL_GAP = 2.0
RAIL_WIDTH = 2.0
RAIL_SPACE = 0.6
HEAVY_TRACK = 1.05
SIGNAL_TRACK = 0.3
SHIELD_TRACK = 0.3
TRACK_SPACE = 1.0   # wide, to keep the coupling of the two rails of a pair small and alike
HEAVY_RISER = 0.8      # Metal4 and Metal2 width of a riser on a load-current net
SIGNAL_RISER = 0.3
EXIT_WIDTH = 1.0
BAND_MARGIN = 1.0      # from the highest cell to the first local track
TRANSFER_ROW = 1.6     # between the local tracks and the rails, for the Metal4 to Metal2 pads
EDGE_MARGIN = 1.0
SEGMENT_REACH = 0.6


def shifted(area, dx, dy):
    (x0, y0), (x1, y1) = area
    return box(x0 + dx, y0 + dy, x1 + dx, y1 + dy)


def landing(cell, kind, lower, upper):
    """Fill the overlap of two metal boxes with cuts of a kind; refuse an overlap that holds none."""
    (ax0, ay0), (ax1, ay1) = lower
    (bx0, by0), (bx1, by1) = upper
    area = box(max(ax0, bx0), max(ay0, by0), min(ax1, bx1), min(ay1, by1))
    if area[1][0] - area[0][0] <= 0 or area[1][1] - area[0][1] <= 0:
        raise ValueError(f"{cell.name}: {kind} landing between boxes that do not overlap")
    return draw.cut_array(cell, kind, area)


def riser_places(port_box, count, width):
    """Spread count riser centres along a port track, clear of its ends."""
    (x0, _), (x1, _) = port_box
    usable0, usable1 = x0 + 0.6 + width / 2, x1 - 0.6 - width / 2
    if count == 1:
        return [draw.snap((usable0 + usable1) / 2)]
    pitch = (usable1 - usable0) / (count - 1)
    if pitch < width + 0.6:
        raise ValueError(f"{count} risers of {width} um do not fit on a {x1 - x0:.2f} um track")
    return [draw.snap(usable0 + index * pitch) for index in range(count)]


def draw_adiabatic_driver(netlist, made_cells):
    """Place the CMOS part and the stages in a row, run the local nets and full-width rails above them.

    Risers leave each cell's port track on Metal4. A riser to a local net lands on its Metal3 track; a riser to a
    rail changes to Metal2 in the transfer row, so that it can pass under the rails, which are Metal3 and Metal4
    stacked. OUT and OUTB fall from their tracks on Metal4 over the last stage to the bottom edge.
    """
    cell = gdstk.Cell(netlist.name)
    made = LayoutCell(cell, [], netlist)
    instances = {}
    for device in netlist.devices:
        if device.model not in made_cells:
            raise ValueError(f"{netlist.name}: {device.name} is a {device.model}, which has no layout here")
        instances[device.name] = device
    if sorted(instances) != sorted(ORDER):
        raise ValueError(f"{netlist.name}: the placement lists {ORDER}, the schematic has {sorted(instances)}")
    instances = {name: instances[name] for name in ORDER}

    # Place the cells left to right with their tops on one line, so that a short cell's risers stay short
    x = 0.0
    origins = {}
    tallest = max(made_cells[device.model].bounding_box()[1][1] - made_cells[device.model].bounding_box()[0][1] for device in instances.values())
    for name, device in instances.items():
        (bx0, by0), (bx1, by1) = made_cells[device.model].bounding_box()
        origins[name] = (draw.snap(x - bx0), draw.snap(tallest - by1))
        cell.add(gdstk.Reference(made_cells[device.model].cell, origins[name]))
        x += bx1 - bx0 + CELL_GAP
    width = x - CELL_GAP
    top = max(made_cells[device.model].bounding_box()[1][1] + origins[name][1] for name, device in instances.items())

    # Choose a riser for every port of every instance, and the exits over the last stage
    risers = []
    exits = {}
    for name, device in instances.items():
        child = made_cells[device.model]
        dx, dy = origins[name]
        pins = list(zip(child.netlist.ports, device.nets))
        extra = [net for net in EXITS if name == EXIT_OVER]
        landings = getattr(child, "landing", None)
        if landings is None:
            shared = child.port(child.netlist.ports[0]).box
            widths = [HEAVY_RISER if net in HEAVY else SIGNAL_RISER for _, net in pins] + [EXIT_WIDTH] * len(extra)
            spread = riser_places(shared, len(widths), max(widths))
            places = [(x,) for x in spread]
        else:
            places = [tuple(landings[port]) if isinstance(landings[port], (tuple, list)) else (landings[port],) for port, _ in pins]
            if extra:
                exit_places = getattr(child, "exit_landing", None)
                if exit_places is None:
                    raise ValueError(f"{netlist.name}: {name} offers no places for the exits")
                places += [(exit_places[port],) for port, net in pins if net in extra]
                extra = [net for port, net in pins if net in extra]
        for index, (port, net) in enumerate(pins):
            wide = HEAVY_RISER if net in HEAVY else SIGNAL_RISER
            for x in places[index]:
                risers.append((draw.snap(x + dx), shifted(child.port(port).box, dx, dy), net, wide))
        for offset, net in enumerate(extra):
            exits[net] = draw.snap(places[len(pins) + offset][0] + dx)

    # Pack the local nets into rows above the cells
    local = {}
    for x, _, net, wide in risers:
        if net not in RAILS:
            local.setdefault(net, []).append((x, wide))
    for net, x in exits.items():
        local.setdefault(net, []).append((x, EXIT_WIDTH))
    spans = {net: (min(x - w / 2 for x, w in places) - SEGMENT_REACH, max(x + w / 2 for x, w in places) + SEGMENT_REACH) for net, places in local.items()}

    # Give the two rails of each pair one span and two neighbouring rows, so that their wiring matches
    groups = {}
    for net in spans:
        partner = PAIRS.get(net)
        key = tuple(sorted((net, partner))) if partner in spans else (net,)
        groups[key] = (min(spans[n][0] for n in key), max(spans[n][1] for n in key))

    # Carry a group that ends over a mirrored stage on to the stage's edge, so that the risers of both halves of the
    # stage pass its tracks alike
    halves = []
    for name, device in instances.items():
        child = made_cells[device.model]
        if getattr(child, "axis", None) is not None:
            (bx0, _), (bx1, _) = child.bounding_box()
            halves.append((bx0 + origins[name][0], bx1 + origins[name][0]))
    for key, (x0, x1) in groups.items():
        for edge0, edge1 in halves:
            if edge0 < x0 < edge1:
                x0 = draw.snap(edge0)
            if edge0 < x1 < edge1:
                x1 = draw.snap(edge1)
        groups[key] = (x0, x1)
    rows = assign_rows(groups)
    row_height = {}
    for key, row in rows.items():
        height = max(HEAVY_TRACK if net in HEAVY else SIGNAL_TRACK for net in key)
        row_height[row] = max(row_height.get(row, 0), len(key) * (height + TRACK_SPACE) - TRACK_SPACE + (len(key) - 1) * (SHIELD_TRACK + TRACK_SPACE))

    # Lay a VSS shield under every row and over the last, so that each rail of a pair sees alike neighbours
    band_left = min(x0 for x0, _ in groups.values())
    band_right = max(x1 for _, x1 in groups.values())
    shields = []
    row_y = {}
    y = draw.snap(top + BAND_MARGIN)
    for row in sorted(row_height) + [None]:
        shields.append(rect(cell, layers.METAL3, box(band_left, y, band_right, y + SHIELD_TRACK)))
        y = draw.snap(y + SHIELD_TRACK + TRACK_SPACE)
        if row is None:
            break
        row_y[row] = y
        y = draw.snap(y + row_height[row] + TRACK_SPACE)
    # Part the two rails of a pair by a VSS shield too, which keeps the falling rail from pulling its idle partner
    # below ground
    tracks = {}
    reach = {}
    inner = []
    for key, (x0, x1) in groups.items():
        height = max(HEAVY_TRACK if net in HEAVY else SIGNAL_TRACK for net in key)
        pitch = height + SHIELD_TRACK + 2 * TRACK_SPACE
        for index, net in enumerate(sorted(key, key=lambda name: (len(name), name))):
            y0 = draw.snap(row_y[rows[key]] + index * pitch)
            tracks[net] = rect(cell, layers.METAL3, box(x0, y0, x1, y0 + height))
            if index:
                y_shield = draw.snap(y0 - TRACK_SPACE - SHIELD_TRACK)
                inner.append(rect(cell, layers.METAL3, box(x0, y_shield, x1, y_shield + SHIELD_TRACK)))
        for net in key:
            reach[net] = max(tracks[other][1][1] for other in key)

    # Stack the rails above the transfer row, full width, on Metal3 and Metal4
    transfer = draw.snap(y + TRANSFER_ROW / 2 - 0.4)
    y = draw.snap(y + TRANSFER_ROW)
    left, right = -EDGE_MARGIN, draw.snap(width + EDGE_MARGIN)
    for net in RAILS:
        area = box(left, y, right, y + RAIL_WIDTH)
        rect(cell, layers.METAL3, area)
        rect(cell, layers.METAL4, area)
        draw.cut_array(cell, "Via3", area)
        tracks[net] = area
        y = draw.snap(y + RAIL_WIDTH + RAIL_SPACE)

    # Run each riser from its port track to its net
    tied = set()
    for x, port_box, net, wide in risers:
        (_, py0), (_, py1) = port_box
        if net in RAILS:
            riser = rect(cell, layers.METAL4, box(x - wide / 2, py0, x + wide / 2, transfer + 0.8))
            landing(cell, "Via3", port_box, riser)
            pad = rect(cell, layers.METAL3, box(x - wide / 2, transfer, x + wide / 2, transfer + 0.8))
            landing(cell, "Via3", pad, riser)
            (_, ry0), (_, ry1) = tracks[net]
            upper = rect(cell, layers.METAL2, box(x - wide / 2, transfer, x + wide / 2, ry1))
            landing(cell, "Via2", upper, pad)
            landing(cell, "Via2", upper, tracks[net])
        else:
            # Run both risers of a pair to the top of its upper track, so that they are alike in length
            riser = rect(cell, layers.METAL4, box(x - wide / 2, py0, x + wide / 2, reach[net]))
            landing(cell, "Via3", port_box, riser)
            landing(cell, "Via3", tracks[net], riser)
        if net == "VSS":
            for shield in shields:
                landing(cell, "Via3", shield, riser)
            for index, shield in enumerate(inner):
                if shield[0][0] < riser[0][0] and riser[1][0] < shield[1][0]:
                    landing(cell, "Via3", shield, riser)
                    tied.add(index)

    if len(tied) != len(inner):
        raise ValueError(f"{netlist.name}: {len(inner) - len(tied)} shields between the rails of a pair meet no VSS riser")

    # Drop OUT and OUTB to the bottom edge on Metal4
    bottom = -EDGE_MARGIN
    for net, x in exits.items():
        drop = rect(cell, layers.METAL4, box(x - EXIT_WIDTH / 2, bottom, x + EXIT_WIDTH / 2, reach[net]))
        landing(cell, "Via3", tracks[net], drop)
        made.add_port(net, "Metal4", box(x - EXIT_WIDTH / 2, bottom, x + EXIT_WIDTH / 2, bottom + EXIT_WIDTH))

    # Label the remaining ports on their tracks and rails
    for net in netlist.ports:
        if net in exits:
            continue
        if net not in tracks:
            raise ValueError(f"{netlist.name}: port {net} reaches no track or rail")
        made.add_port(net, "Metal3", tracks[net])
    made.rails = {net: tracks[net] for net in RAILS}
    return made


STRAP_WIDTH = 1.0      # OUT and OUTB straps on Metal4
GROUND_STRAP = 2.0     # VSS straps on Metal5 from the rail to each bank
STRAP_CLEARANCE = 1.0  # from the driver's edge to a VSS strap
GROUND_LANDING = 3.0   # of a VSS strap over the end of the rail
BANK_GAP = 3.0
JOG_PITCH = 2.5        # from the jog to the top of the banks
JOG_DROP = 8.0         # from the driver to the jog; the banks' VSS straps cross half way between


def draw_driver_bit(netlist, driver, bank):
    """Hang one load bank under the driver for each output and strap it on Metal4, with VSS from the rail on Metal5."""
    cell = gdstk.Cell(netlist.name)
    made = LayoutCell(cell, [], netlist)
    drivers = [device for device in netlist.devices if device.model == driver.name]
    banks = [device for device in netlist.devices if device.model == bank.name]
    if len(drivers) != 1 or len(banks) != 2 or len(netlist.devices) != 3:
        raise ValueError(f"{netlist.name}: expected one {driver.name} and two {bank.name}, found {[d.model for d in netlist.devices]}")
    top = drivers[0]
    pins = dict(zip(driver.netlist.ports, top.nets))
    if sorted(pins.values()) != sorted(netlist.ports):
        raise ValueError(f"{netlist.name}: {top.name} does not bring out every port")
    cell.add(gdstk.Reference(driver.cell, (0, 0)))

    # Hang the banks under the driver as mirror images about the middle of the two exits, so that the straps of
    # OUT and OUTB are alike
    (dx0, dy0), _ = driver.bounding_box()
    (bx0, by0), (bx1, by1) = bank.bounding_box()
    exits = sorted(EXITS, key=lambda net: driver.port(net).box[0][0])
    feeds = {}
    for device in banks:
        rail, ground = dict(zip(bank.netlist.ports, device.nets))["RAIL"], dict(zip(bank.netlist.ports, device.nets))["VSS"]
        if ground != pins["VSS"] or rail not in EXITS:
            raise ValueError(f"{netlist.name}: {device.name} must hang between an output and VSS")
        feeds[rail] = device.name
    if sorted(feeds) != sorted(EXITS):
        raise ValueError(f"{netlist.name}: each of {EXITS} needs its own bank")
    axis = draw.snap(sum(driver.port(net).center[0] for net in exits) / 2)
    bank_top = draw.snap(dy0 - JOG_DROP - JOG_PITCH)
    origin = (draw.snap(axis - BANK_GAP / 2 - bx1), draw.snap(bank_top - by1))
    cell.add(gdstk.Reference(bank.cell, origin))
    cell.add(gdstk.Reference(bank.cell, (draw.snap(2 * axis - origin[0]), origin[1]), rotation=math.pi, x_reflection=True))
    pads = {}
    for side, net in enumerate(exits):
        for port in ("RAIL", "VSS"):
            area = shifted(bank.port(port).box, *origin)
            pads[net, port] = mirrored(area, axis) if side else area

    # Strap each output down, across and down onto its bank's pad, both on one jog
    jog = draw.snap(dy0 - JOG_DROP)
    half = STRAP_WIDTH / 2
    for net in exits:
        (px0, py0), (px1, _) = driver.port(net).box
        (ax0, ay0), (ax1, ay1) = pads[net, "RAIL"]
        x_out = (px0 + px1) / 2
        x_pad = (ax0 + ax1) / 2
        if (x_out - axis) * (x_pad - axis) <= 0:
            raise ValueError(f"{netlist.name}: the strap of {net} would cross the axis of the banks")
        rect(cell, layers.METAL4, box(x_out - half, jog - half, x_out + half, py0 + STRAP_WIDTH))
        rect(cell, layers.METAL4, box(min(x_out, x_pad) - half, jog - half, max(x_out, x_pad) + half, jog + half))
        rect(cell, layers.METAL4, box(x_pad - half, ay0, x_pad + half, jog + half))
        made.add_port(net, "Metal4", box(x_out - half, py0, x_out + half, py0 + STRAP_WIDTH))

    # Tie each bank's VSS pad to the end of the VSS rail with a Metal5 strap round the outside of the driver, so
    # that no strap passes over one half of a stage and loads one rail of its pair
    rail = driver.rails[pins["VSS"]] if pins["VSS"] in driver.rails else None
    if rail is None:
        raise ValueError(f"{netlist.name}: {driver.name} has no VSS rail to tie the banks to")
    (_, ry0), (_, ry1) = rail
    _, (dx1, _) = driver.bounding_box()
    half = GROUND_STRAP / 2
    under = draw.snap(dy0 - JOG_DROP / 2)
    for side, net in enumerate(exits):
        (ax0, ay0), (ax1, _) = pads[net, "VSS"]
        x_pad = (ax0 + ax1) / 2
        if ax1 - ax0 < GROUND_STRAP:
            raise ValueError(f"{bank.name}: its VSS pad is narrower than the {GROUND_STRAP} um strap")
        outside = draw.snap(dx1 + STRAP_CLEARANCE + half) if side else draw.snap(dx0 - STRAP_CLEARANCE - half)
        end = rail[1][0] if side else rail[0][0]
        inward = -1 if side else 1

        # The pad already carries Metal5 over its Via4 cuts, so the strap only overlaps it
        rect(cell, layers.METAL5, box(x_pad - half, ay0, x_pad + half, under + half))
        rect(cell, layers.METAL5, box(x_pad, under - half, outside, under + half))
        rect(cell, layers.METAL5, box(outside - half, under - half, outside + half, ry1))
        strap = rect(cell, layers.METAL5, box(outside, ry0, end + inward * GROUND_LANDING, ry1))
        landing(cell, "Via4", rail, strap)

    # Label the driver's other ports again in the top cell
    for port in driver.ports:
        if port.name in EXITS:
            continue
        made.add_port(pins[port.name], port.metal, port.box)
    return made
