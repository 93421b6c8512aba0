# Common-centroid nMOS current mirror

from fractions import Fraction

import gdstk

from . import draw, layers
from .cell import LayoutCell, Netlist
from .draw import box, rect, rounded
from .guard_ring import WIDTH as RING_WIDTH
from .guard_ring import bottom_side, draw_ring
from .mos import Mos, lift_gate

GAP = 0.3           # between the Activ of neighbouring devices in a row
ROW_GAP = 1.0       # from one row's Activ to the next row's
RING_MARGIN = 0.5   # from the drawn shapes to the inside of the ring
LINE_WIDTH = 0.3    # Metal3 lines that join the rows
LINE_SPACE = 0.3
BUS_HEIGHT = 0.3    # Metal2 drain buses over the Activ
BUS_SPACE = 0.3

PORTS = ["IN", "OUT", "VSS"]
DRAINS = {"A": "IN", "B": "OUT"}

# The IN, OUT and VSS buses run over each finger, bottom to top
LEAST_FINGER = 3 * (BUS_SPACE + BUS_HEIGHT) + BUS_SPACE


def centroid(pattern, role):
    """The mean (column, row) of a role's places in a pattern."""
    places = [(column, row) for row, line in enumerate(pattern) for column, letter in enumerate(line) if letter == role]
    return (sum(x for x, _ in places) / len(places), sum(y for _, y in places) / len(places))


def check_pattern(name, pattern):
    """Refuse a placement that is not two-dimensional common-centroid with every row in the drawn ratio; return the ratio B:A."""
    if isinstance(pattern, str) or len(pattern) < 2:
        raise ValueError(f"{name}: pattern {pattern!r} breaks the two-row rule, as a common-centroid mirror needs two rows or more")
    if len({len(line) for line in pattern}) != 1 or len(pattern[0]) < 2:
        raise ValueError(f"{name}: pattern {pattern!r} breaks the row-length rule, as its rows are not of one length of two units or more")
    letters = set("".join(pattern))
    if letters != {"A", "B"}:
        raise ValueError(f"{name}: pattern {pattern!r} breaks the unit rule, as its rows must hold units A and B and nothing else")
    first, second = centroid(pattern, "A"), centroid(pattern, "B")
    if abs(first[0] - second[0]) > 1e-9 or abs(first[1] - second[1]) > 1e-9:
        raise ValueError(
            f"{name}: pattern {pattern!r} breaks the common-centroid rule, as the centroids of A {rounded(first)} "
            f"and B {rounded(second)} (column, row) do not coincide"
        )
    ratio = Fraction("".join(pattern).count("B"), "".join(pattern).count("A"))
    uneven = [line for line in pattern if line.count("A") == 0 or Fraction(line.count("B"), line.count("A")) != ratio]
    if uneven:
        raise ValueError(
            f"{name}: pattern {pattern!r} breaks the row-ratio rule, as rows {uneven} do not hold B and A "
            f"in the ratio {ratio} of the whole, so row drops would not cancel"
        )
    return ratio


class CurrentMirror:
    """An nMOS mirror from IN (diode, units A) to OUT (units B) with a common-centroid placement.

    pattern lists the rows from top to bottom; each unit has fingers fingers of finger x length um.
    Every row ends in a one-finger dummy on each side, and a p+ ring holds the whole mirror.
    """

    def __init__(self, name, pattern, fingers=2, finger=4.0, length=4.0):
        self.name = name
        self.ratio = check_pattern(name, pattern)
        self.pattern = tuple(pattern)
        if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 2 or fingers % 2:
            raise ValueError(f"{name}: {fingers!r} fingers is no even count, so the unit would not end in sources on both sides")
        if finger < LEAST_FINGER - 1e-9:
            raise ValueError(
                f"{name}: fingers of {rounded(finger)} um are too short for the three buses, which need {rounded(LEAST_FINGER)} um"
            )
        self.unit = Mos("nmos", finger * fingers, length, fingers)
        self.dummy = Mos("nmos", finger, length, 1)
        self.units = []
        self.rows = []

    @property
    def finger(self):
        return self.unit.finger

    def request(self, library):
        self.unit.request(library)
        self.dummy.request(library)

    def netlist(self):
        netlist = Netlist(self.name, list(PORTS))
        for row, line in enumerate(self.pattern):
            for column, role in enumerate(line):
                netlist.add(f"XM{role}_{row}_{column}", self.unit.model, [DRAINS[role], "IN", "VSS", "VSS"], **self.unit.params())
        # Dummies are listed as drawn; LVS drops them on both sides
        for row in range(len(self.pattern)):
            for end in ("L", "R"):
                netlist.add(f"XD_{row}_{end}", self.dummy.model, ["VSS"] * 4, **self.dummy.params())
        return netlist

    def draw(self, library):
        cell = gdstk.Cell(self.name)
        made = LayoutCell(cell, [], self.netlist())
        self.units, self.rows = [], []

        # Stack the rows, the last line of the pattern at the bottom
        y = 0.0
        for row in reversed(range(len(self.pattern))):
            drawn = self._row(cell, library, row, y)
            self.rows.insert(0, drawn)
            y = draw.snap(drawn["top"] + ROW_GAP)
        bottom_row = self.rows[-1]

        # Place the Metal3 lines outside the dummies, IN outermost on both sides
        left = bottom_row["dummies"][0]["placed"].active[0][0]
        right = bottom_row["dummies"][1]["placed"].active[1][0]
        lines = {
            ("OUT", "L"): draw.snap(left - LINE_SPACE - LINE_WIDTH / 2),
            ("IN", "L"): draw.snap(left - 2 * LINE_SPACE - 1.5 * LINE_WIDTH),
            ("OUT", "R"): draw.snap(right + LINE_SPACE + LINE_WIDTH / 2),
            ("IN", "R"): draw.snap(right + 2 * LINE_SPACE + 1.5 * LINE_WIDTH),
        }
        reach = (lines[("IN", "L")] - LINE_WIDTH / 2, lines[("IN", "R")] + LINE_WIDTH / 2)

        # Run the drain buses and the gate bar of every row out to the lines
        taps = {net: [] for net in ("IN", "OUT")}
        for drawn in self.rows:
            for net in ("IN", "OUT"):
                (_, y0), (_, y1) = drawn["buses"][net]
                rect(cell, layers.METAL2, box(reach[0], y0, reach[1], y1))
                taps[net].append(draw.snap((y0 + y1) / 2))
            (_, y0), (_, y1) = drawn["gate"]
            rect(cell, layers.METAL2, box(reach[0], y0, reach[1], y1))
            taps["IN"].append(draw.snap((y0 + y1) / 2))

        # Join the rows on Metal3
        line_boxes = {}
        for (net, side), x in lines.items():
            cuts = [draw.cut(cell, "Via2", (x, y)) for y in taps[net]]
            end = layers.RULES["Vn.c1"]
            low = min(c[0][1] for c in cuts) - end
            high = max(c[1][1] for c in cuts) + end
            line_boxes[(net, side)] = rect(cell, layers.METAL3, box(x - LINE_WIDTH / 2, low, x + LINE_WIDTH / 2, high))

        # Put the ring around everything drawn so far
        (x0, y0), (x1, y1) = cell.bounding_box()
        outer = draw_ring(cell, "p", draw.grow(box(x0, y0, x1, y1), RING_MARGIN))
        (ox0, _), (ox1, _) = outer

        # Tie the dummies to the ring and take each source bus into both sides of it.
        # Both ends are tapped so that the drop along a bus is symmetric about the middle of its row,
        # where the placement cancels it, and every row of a pattern holds A and B in the drawn ratio.
        for drawn in self.rows:
            plates = self._tie_dummies(cell, drawn, outer)
            (_, by0), (_, by1) = drawn["buses"]["VSS"]
            rect(cell, layers.METAL2, box(ox0 + RING_WIDTH / 2, by0, ox1 - RING_WIDTH / 2, by1))
            for (px0, _), (px1, _) in plates:
                draw.cut_array(cell, "Via1", box(px0, by0, px1, by1))

        made.add_port("IN", "Metal3", line_boxes[("IN", "L")])
        made.add_port("OUT", "Metal3", line_boxes[("OUT", "R")])
        made.add_port("VSS", "Metal1", bottom_side(outer))
        return made

    def _row(self, cell, library, row, y):
        """Draw one row of units between two dummies with its Activ bottom at y; return its geometry."""
        finger = self.finger
        buses = {
            "IN": box(0, y + BUS_SPACE, 0, y + BUS_SPACE + BUS_HEIGHT),
            "OUT": box(0, y + 2 * BUS_SPACE + BUS_HEIGHT, 0, y + 2 * (BUS_SPACE + BUS_HEIGHT)),
            "VSS": box(0, y + 3 * BUS_SPACE + 2 * BUS_HEIGHT, 0, y + finger - BUS_SPACE),
        }

        # Place a dummy, the units and a dummy
        x = 0.0
        dummies, units, bars = [], [], []
        for role in ("dummy", *self.pattern[row], "dummy"):
            device = self.dummy if role == "dummy" else self.unit
            placed = device.place(cell, library, (draw.snap(x), y))
            bar = placed.gate_strap("bottom")
            if role == "dummy":
                dummies.append({"placed": placed, "bar": bar})
            else:
                self._tap_strips(cell, placed, buses, DRAINS[role])
                units.append({"role": role, "row": row, "placed": placed})
                bars.append(bar)
            x = placed.active[1][0] + GAP
        self.units += units

        # Join the unit gate bars and lift them to one Metal2 bar
        joined = rect(cell, layers.METAL1, box(bars[0][0][0], bars[0][0][1], bars[-1][1][0], bars[0][1][1]))
        gate = lift_gate(cell, joined, [(bar[0][0] + bar[1][0]) / 2 for bar in bars])

        # Span the buses over the units
        first, last = units[0]["placed"].active[0][0], units[-1]["placed"].active[1][0]
        for net, ((_, y0), (_, y1)) in buses.items():
            buses[net] = rect(cell, layers.METAL2, box(first, y0, last, y1))
        return {
            "dummies": dummies,
            "units": units,
            "gate": gate,
            "buses": buses,
            "top": max(dummy["placed"].top for dummy in dummies),
        }

    def _tap_strips(self, cell, placed, buses, drain_net):
        """Drop Via1 from every source strip onto the source bus and from every drain strip onto its drain bus."""
        for strips, net in ((placed.sources(), "VSS"), (placed.drains(), drain_net)):
            (_, y0), (_, y1) = buses[net]
            for (sx0, _), (sx1, _) in strips:
                middle = draw.snap((sx0 + sx1) / 2)
                cuts = draw.cut_column(cell, "Via1", middle, y0 + layers.RULES["V1.c1"], y1 - layers.RULES["V1.c1"])
                rect(cell, layers.METAL1, draw.grow(box(cuts[0][0][0], cuts[0][0][1], cuts[-1][1][0], cuts[-1][1][1]), 0.01, 0.05))

    def _tie_dummies(self, cell, drawn, outer):
        """Cover each dummy's strips and gate bar with Metal1 that runs into the ring beside it; return the plates."""
        (ox0, _), (ox1, _) = outer
        plates = []
        for dummy, toward_left in zip(drawn["dummies"], (True, False)):
            placed, bar = dummy["placed"], dummy["bar"]
            low = min(placed.bottom, bar[0][1])
            high = max(placed.top, bar[1][1])
            if toward_left:
                plate = box(ox0 + RING_WIDTH / 2, low, placed.strips[-1][1][0], high)
            else:
                plate = box(placed.strips[0][0][0], low, ox1 - RING_WIDTH / 2, high)
            plates.append(rect(cell, layers.METAL1, plate))
        return plates
