# Transmission-gate pair

import gdstk

from . import draw, layers
from .cell import LayoutCell, Netlist
from .draw import box, rect, rounded
from .guard_ring import WIDTH as RING_WIDTH
from .guard_ring import bottom_side, draw_ring, top_side
from .mos import Mos, lift_gate

GAP = 0.3           # between the Activ of neighbouring devices in a row
RING_MARGIN = 0.5   # from a row's shapes to the inside of its ring
WELL_SPACE = 0.6    # from the p+ ring to the NWell of the pMOS row
LINE_WIDTH = 0.2    # Metal3 lines from the nMOS row to the pMOS row
BUS_WIDTH = 0.24
BUS_PITCH = 0.5
LEAST_FINGER = 0.75  # a source and a drain track over each finger

# The units of the true (T) and complement (C) gates mirror about the middle of each row
ORDER = ("T", "C", "C", "T")
NETS = {"T": ("A", "Y"), "C": ("AB", "YB")}
BUSES = ("A", "Y", "AB", "YB")
PORTS = ["A", "Y", "AB", "YB", "EN", "ENB", "VDD", "VSS"]
ROWS = {
    # kind: gate net, body net, ring kind, gate strap side, source track side
    "nmos": ("EN", "VSS", "p", "bottom", "top"),
    "pmos": ("ENB", "VDD", "n", "top", "bottom"),
}


class TGatePair:
    """Two matched transmission gates, A to Y and AB to YB, both enabled by EN and ENB.

    width is the nMOS width of each gate in um, drawn as fingers of the given width and split into two
    mirrored units; the pMOS is ratio times as wide with the same number of fingers.
    """

    def __init__(self, name, width, finger=1.0, ratio=2.0, length=0.13):
        fingers = width / finger if finger > 0 else 0
        if fingers < 1 or abs(fingers - round(fingers)) > 1e-6 or round(fingers) % 2:
            raise ValueError(f"{name}: {rounded(width)} um in fingers of {rounded(finger)} um is no even finger count of two or more")
        fingers_per_unit = round(fingers) // 2
        self.name = name
        self.width = width
        self.units = {
            "nmos": Mos("nmos", width / 2, length, fingers_per_unit),
            "pmos": Mos("pmos", ratio * width / 2, length, fingers_per_unit),
        }
        self.dummies = {
            "nmos": Mos("nmos", finger, length, 1),
            "pmos": Mos("pmos", ratio * finger, length, 1),
        }
        if finger < LEAST_FINGER - 1e-9:
            raise ValueError(
                f"{name}: fingers of {rounded(finger)} um are too short for a source and a drain track, "
                f"which need {rounded(LEAST_FINGER)} um"
            )

    def request(self, library):
        for device in [*self.units.values(), *self.dummies.values()]:
            device.request(library)

    def netlist(self):
        netlist = Netlist(self.name, list(PORTS))
        for kind, prefix in (("nmos", "XMN"), ("pmos", "XMP")):
            gate, body = ROWS[kind][:2]
            device = self.units[kind]
            for role, count in (("T", 1), ("C", 1), ("C", 2), ("T", 2)):
                source, drain = NETS[role]
                netlist.add(f"{prefix}_{role}{count}", device.model, [drain, gate, source, body], **device.params())
        # Dummies are listed as drawn; LVS drops them on both sides
        for kind, prefix in (("nmos", "XDN"), ("pmos", "XDP")):
            body = ROWS[kind][1]
            device = self.dummies[kind]
            for end in ("L", "R"):
                netlist.add(f"{prefix}_{end}", device.model, [body] * 4, **device.params())
        return netlist

    def draw(self, library):
        cell = gdstk.Cell(self.name)
        made = LayoutCell(cell, [], self.netlist())

        # Place the nMOS row and its p+ ring
        nmos = self._row(library, "nmos", 0.0)
        cell.add(*nmos["cell"].polygons, *nmos["cell"].references)
        n_outer = draw_ring(cell, "p", draw.grow(nmos["extent"], RING_MARGIN))

        # Place the pMOS row with its NWell at a fixed space above the p+ ring
        scratch = self._row(library, "pmos", 0.0)
        well_bottom = n_outer[1][1] + WELL_SPACE
        inner_bottom = well_bottom + layers.RULES["NW.e"] + RING_WIDTH
        pmos = self._row(library, "pmos", draw.snap(inner_bottom + RING_MARGIN - scratch["extent"][0][1]))
        cell.add(*pmos["cell"].polygons, *pmos["cell"].references)
        p_outer = draw_ring(cell, "n", draw.grow(pmos["extent"], RING_MARGIN))

        self.rows = {"nmos": nmos, "pmos": pmos}

        # Tie every dummy to its ring
        for row, outer in ((nmos, n_outer), (pmos, p_outer)):
            self._tie_dummies(cell, row, outer)

        # Metal3 lines from each nMOS unit to the pMOS unit above it
        lines = []
        for role, lower, upper in zip(ORDER, nmos["units"], pmos["units"]):
            for terminal, net in zip(("S", "D"), NETS[role]):
                x = _middle(lower["strips"][terminal])
                low = draw.cut(cell, "Via2", (x, _middle_y(lower["tracks"][terminal])))
                high = draw.cut(cell, "Via2", (x, _middle_y(upper["tracks"][terminal])))
                end = layers.RULES["Vn.c1"]
                rect(cell, layers.METAL3, box(x - LINE_WIDTH / 2, min(low[0][1], high[0][1]) - end, x + LINE_WIDTH / 2, max(low[1][1], high[1][1]) + end))
                lines.append((net, x))

        # Metal4 buses between the rows, one per signal
        middle = (nmos["top"] + pmos["bottom"]) / 2
        for index, net in enumerate(BUSES):
            y = draw.snap(middle + (index - (len(BUSES) - 1) / 2) * BUS_PITCH)
            cuts = [draw.cut(cell, "Via3", (x, y)) for name, x in lines if name == net]
            end = layers.RULES["Vn.c1"]
            bus = rect(cell, layers.METAL4, box(cuts[0][0][0] - end, y - BUS_WIDTH / 2, cuts[-1][1][0] + end, y + BUS_WIDTH / 2))
            made.add_port(net, "Metal4", bus)

        made.add_port("EN", "Metal2", nmos["gate"])
        made.add_port("ENB", "Metal2", pmos["gate"])
        made.add_port("VSS", "Metal1", bottom_side(n_outer))
        made.add_port("VDD", "Metal1", top_side(p_outer))
        return made

    def _row(self, library, kind, y):
        """Draw a dummy, the four units and a dummy with their Activ bottom at y in a cell of their own; return its geometry."""
        cell = gdstk.Cell(f"{self.name}_{kind}_row")
        gate_side, source_side = ROWS[kind][3:]
        x = 0.0
        units, dummies = [], []
        for role in ("dummy", *ORDER, "dummy"):
            device = self.dummies[kind] if role == "dummy" else self.units[kind]
            placed = device.place(cell, library, (draw.snap(x), y))
            bar = placed.gate_strap(gate_side)
            if role == "dummy":
                dummies.append({"placed": placed, "bar": bar})
            else:
                tracks = placed.tracks(source_side)
                strips = {"S": placed.sources()[0], "D": placed.drains()[0]}
                units.append({"placed": placed, "bar": bar, "tracks": tracks, "strips": strips})
            x = placed.active[1][0] + GAP

        # Join the unit gate bars and lift them to one Metal2 bar
        bars = [unit["bar"] for unit in units]
        joined = rect(cell, layers.METAL1, box(bars[0][0][0], bars[0][0][1], bars[-1][1][0], bars[0][1][1]))
        gate = lift_gate(cell, joined, [_middle(bar) for bar in bars])

        (x0, y0), (x1, y1) = cell.bounding_box()
        actives = [unit["placed"].active for unit in units]
        return {
            "cell": cell,
            "units": units,
            "dummies": dummies,
            "gate": gate,
            "extent": box(x0, y0, x1, y1),
            "bottom": min(a[0][1] for a in actives),
            "top": max(a[1][1] for a in actives),
        }

    def _tie_dummies(self, cell, row, outer):
        """Cover each dummy's strips and gate bar with Metal1 that runs into the ring beside it."""
        (ox0, _), (ox1, _) = outer
        for dummy, toward_left in zip(row["dummies"], (True, False)):
            placed = dummy["placed"]
            strips = placed.strips
            low = min(placed.bottom, dummy["bar"][0][1])
            high = max(placed.top, dummy["bar"][1][1])
            if toward_left:
                plate = box(ox0 + RING_WIDTH / 2, low, strips[-1][1][0], high)
            else:
                plate = box(strips[0][0][0], low, ox1 - RING_WIDTH / 2, high)
            rect(cell, layers.METAL1, plate)


def _middle(area):
    return draw.snap((area[0][0] + area[1][0]) / 2)


def _middle_y(area):
    return draw.snap((area[0][1] + area[1][1]) / 2)
