# Capacitor array of cap_cmim units

import math
from dataclasses import dataclass

import gdstk

from . import draw, layers
from .cell import LayoutCell, Netlist
from .draw import box, rect
from .layers import RULES
from .pcells import variant_name

MODEL = "cap_cmim"
PCELL = "cmim"

# The kit's model and its LVS take the top plate first: cap_cmim PLUS MINUS
PINS = ("PLUS", "MINUS")
RING = 1

# MIM rules of the kit that layers.RULES does not hold
MIM_SPACE = 0.6          # MIM.b
MIM_TOPMETAL_SPACE = 0.6  # MIM.e, TopMetal1 to a MIM it does not cover

GAP = 1.5            # least space between the MIM of neighbouring units
STRAP = 4.0          # TopMetal1 strap and Metal4 pad of the top-plate port
PAD_HEIGHT = 2.6     # height of both Metal4 pads at the top edge
PAD_SPACE = 1.0      # between the two pads, on Metal4 and Metal5
METAL5_SPACE = 0.6   # between the top-plate landing and the bottom-plate sheet
TIE_CLEARANCE = 0.2  # from a dummy's MIM edge to the TopMetal1 that encloses its tie vias
MIM_LARGEST_AREA = 5625.0  # MIM.g, um2 of one device

# The kit's cmim PCell puts its TopMetal1 square over a Vmim array of 1.26 um pitch, so the square is 1.26 um wide
# up to a side of 2.395 um and breaks TM1.a. The first side on the grid with two Vmim a row was found by drawing.
SMALLEST_SIDE = 2.4
LARGEST_SIDE = math.sqrt(MIM_LARGEST_AREA)


def microns(value):
    return f"{value:g}u"


def shown(value):
    """A length for a message, without the noise of binary fractions (2.1, not 2.0999999999999996)."""
    return f"{round(value, 9):.12g}"


def shown_box(area):
    (x0, y0), (x1, y1) = area
    return f"({shown(x0)}, {shown(y0)}) to ({shown(x1)}, {shown(y1)})"


def grid_places(rows, columns):
    """Active and dummy places (row, column) of an array with a one-unit dummy ring; row 0 is the top."""
    total_rows, total_columns = rows + 2 * RING, columns + 2 * RING
    every = [(r, c) for r in range(total_rows) for c in range(total_columns)]
    active = [(r, c) for r, c in every if RING <= r < total_rows - RING and RING <= c < total_columns - RING]
    dummy = [place for place in every if place not in active]
    return active, dummy


def grid_netlist(name, rows, columns, side, plus="PLUS", minus="VSS"):
    """Units named X{C,D}_row_column as the load-bank generator names them, active units first."""
    for count in (rows, columns):
        if isinstance(count, bool) or not isinstance(count, int):
            raise ValueError(f"{name}: rows and columns must be whole numbers, not {rows!r} x {columns!r}")
    if rows < 1 or columns < 1:
        raise ValueError(f"{name}: an array needs at least one active unit, not {rows} x {columns}")
    if plus == minus:
        raise ValueError(f"{name}: the top plates and the bottom plates are both on {plus}")
    active, dummy = grid_places(rows, columns)
    netlist = Netlist(name, [plus, minus])
    size = {"w": microns(side), "l": microns(side)}
    for r, c in active:
        netlist.add(f"XC_{r}_{c}", MODEL, [plus, minus], **size)
    for r, c in dummy:
        netlist.add(f"XD_{r}_{c}", MODEL, [minus, minus], **size)
    return netlist


@dataclass(frozen=True)
class CmimUnit:
    """One square cap_cmim unit of the kit's cmim PCell, side in um."""

    side: float

    def __post_init__(self):
        side = self.side
        if isinstance(side, bool) or not isinstance(side, (int, float)) or not math.isfinite(side):
            raise ValueError(f"a cmim unit side must be a finite number of um, not {side!r}")
        if abs(side / layers.GRID - round(side / layers.GRID)) > 1e-6:
            raise ValueError(f"a cmim unit of {shown(side)} um is off the {shown(layers.GRID)} um grid")
        if side < SMALLEST_SIDE - 1e-9:
            raise ValueError(
                f"a cmim unit of {shown(side)} um is under {shown(SMALLEST_SIDE)} um, below which the kit's PCell draws a"
                f" 1.26 um TopMetal1 square, under the {shown(RULES['TM1.a'])} um width of TM1.a"
            )
        if side * side > MIM_LARGEST_AREA + 1e-9:
            raise ValueError(
                f"a cmim unit of {shown(side)} um has {shown(side * side)} um2 of MIM, over the {shown(MIM_LARGEST_AREA)} um2"
                f" of MIM.g ({shown(LARGEST_SIDE)} um square)"
            )

    def pcell_params(self):
        return {"w": microns(self.side), "l": microns(self.side)}

    @property
    def variant(self):
        return variant_name(PCELL, self.pcell_params())

    def request(self, library):
        return library.request(PCELL, **self.pcell_params())

    def shapes(self, library):
        """The MIM, Metal5 and TopMetal1 boxes of the variant, with the MIM's lower-left corner at the origin."""
        cell = library.cell(self.variant)
        found = {}
        for name, layer in (("mim", layers.MIM), ("metal5", layers.METAL5), ("top", layers.TOPMETAL1)):
            boxes = {box(*p.bounding_box()[0], *p.bounding_box()[1]) for p in cell.polygons if (p.layer, p.datatype) == layer}
            if len(boxes) != 1:
                raise RuntimeError(f"{self.variant}: the PCell draws {len(boxes)} shapes on {name}, not one")
            found[name] = boxes.pop()
        (x0, y0), (x1, y1) = found["mim"]
        if (x0, y0) != (0, 0) or abs(x1 - self.side) > 1e-6 or abs(y1 - self.side) > 1e-6:
            raise RuntimeError(
                f"{self.variant}: the PCell's MIM is {shown_box(found['mim'])}, not a {shown(self.side)} um square at the origin"
            )

        # Refuse a top plate under TM1.a, which would fail DRC in every unit
        (x0, y0), (x1, y1) = found["top"]
        if min(x1 - x0, y1 - y0) < RULES["TM1.a"] - 1e-9:
            raise RuntimeError(
                f"{self.variant}: the PCell draws a {shown(x1 - x0)} x {shown(y1 - y0)} um TopMetal1 top plate,"
                f" under the {shown(RULES['TM1.a'])} um width of TM1.a"
            )
        vias = [p for p in cell.polygons if (p.layer, p.datatype) == layers.VMIM]
        if not vias:
            raise RuntimeError(f"{self.variant}: the PCell draws no Vmim")
        return found


class CapArray:
    """An array of rows x columns active cap_cmim units of side um in a ring of dummy units.

    Every bottom plate lies on one Metal5 sheet on the minus net. The active top plates share one TopMetal1
    sheet, which a strap through the top dummy row brings down to a Metal4 pad; each dummy's top plate is
    tied to the sheet beside it. Both ports are Metal4 pads on the top edge.
    """

    def __init__(self, name, rows, columns, side, plus="PLUS", minus="VSS"):
        self.name = name
        self.rows = rows
        self.columns = columns
        try:
            self.unit = CmimUnit(side)
        except ValueError as error:
            raise ValueError(f"{name}: {error}") from None
        self.plus = plus
        self.minus = minus
        self.places = {}

        # Refuse a bad grid or port pair before anything is requested
        grid_netlist(name, rows, columns, side, plus, minus)

    @property
    def side(self):
        return self.unit.side

    def request(self, library):
        self.unit.request(library)

    def netlist(self):
        return grid_netlist(self.name, self.rows, self.columns, self.side, self.plus, self.minus)

    def capacitance(self, area, edge):
        """Capacitance from the top plates to the minus net, summed over the drawn active units.

        area is the model's plate coefficient per um2 and edge its perimeter coefficient per um, both in one unit
        of capacitance, which the result takes: fF/um2 and fF/um give fF, F/um2 and F/um give F.
        """
        for coefficient in (area, edge):
            if isinstance(coefficient, bool) or not isinstance(coefficient, (int, float)) or not math.isfinite(coefficient):
                raise ValueError(f"{self.name}: coefficients {area!r} and {edge!r} are not both finite numbers")
        if area <= 0 or edge < 0:
            raise ValueError(f"{self.name}: an area coefficient of {area:g} per um2 and an edge of {edge:g} per um give no capacitor")
        active = [place for name, place in self.places.items() if name.startswith("XC_")]
        if len(active) != self.rows * self.columns:
            raise RuntimeError(f"{self.name}: {len(active)} active units are drawn, not {self.rows * self.columns}; draw the array first")
        total = 0.0
        for (x0, y0), (x1, y1) in active:
            total += area * (x1 - x0) * (y1 - y0) + edge * 2 * ((x1 - x0) + (y1 - y0))
        return total

    def draw(self, library):
        shapes = self.unit.shapes(library)
        variant = library.cell(self.unit.variant)
        side = self.side
        (tx0, ty0), (tx1, ty1) = shapes["top"]
        inset = min(tx0, ty0, side - tx1, side - ty1)

        # Space the units so that neighbouring top plates keep the TopMetal1 space
        gap = max(GAP, MIM_SPACE, RULES["TM1.b"] - 2 * inset, MIM_TOPMETAL_SPACE - inset)
        gap = math.ceil(gap / layers.GRID - 1e-6) * layers.GRID
        pitch = draw.snap(side + gap)

        total_rows, total_columns = self.rows + 2 * RING, self.columns + 2 * RING
        left_of_channel = total_columns // 2 - 1
        active, dummy = grid_places(self.rows, self.columns)

        # Centre the strap between the middle columns, and move it onto the active plates when one of the two is a dummy
        plates_left = RING * pitch + tx0
        plates_right = (RING + self.columns - 1) * pitch + tx1
        middle = (left_of_channel + 1) * pitch - gap / 2
        if plates_right - plates_left >= STRAP:
            middle = min(max(middle, plates_left + STRAP / 2), plates_right - STRAP / 2)
        else:
            middle = (plates_left + plates_right) / 2
        middle = draw.snap(middle)

        # Part the top dummy row around the strap, which keeps the TopMetal1 space to both dummies
        left_shift = max(0.0, left_of_channel * pitch + side - inset + RULES["TM1.b"] - (middle - STRAP / 2))
        right_shift = max(0.0, middle + STRAP / 2 + RULES["TM1.b"] - ((left_of_channel + 1) * pitch + inset))
        left_shift, right_shift = (draw.snap(math.ceil(shift / layers.GRID - 1e-6) * layers.GRID) for shift in (left_shift, right_shift))

        # Put the lower-left corner of the bottom-plate sheet at the origin
        tie = TIE_CLEARANCE + RULES["TV1.a"] + 2 * RULES["TV1.d"]
        origin_x, origin_y = left_shift + tie, tie
        middle = draw.snap(origin_x + middle)

        def corner(r, c):
            x = origin_x + c * pitch
            if r == 0:
                x += -left_shift if c <= left_of_channel else right_shift
            return (draw.snap(x), draw.snap(origin_y + (total_rows - 1 - r) * pitch))

        # Place every unit
        cell = gdstk.Cell(self.name)
        netlist = self.netlist()
        made = LayoutCell(cell, [], netlist)
        self.places = {}
        for r, c in active + dummy:
            x, y = corner(r, c)
            cell.add(gdstk.Reference(variant, (x, y)))
            kind = "C" if (r, c) in active else "D"
            self.places[f"X{kind}_{r}_{c}"] = box(x, y, x + side, y + side)

        def top_plate(r, c):
            x, y = corner(r, c)
            return box(x + tx0, y + ty0, x + tx1, y + ty1)

        # Join the active top plates in one TopMetal1 sheet
        plates = [top_plate(r, c) for r, c in active]
        sheet = rect(cell, layers.TOPMETAL1, box(min(p[0][0] for p in plates), min(p[0][1] for p in plates),
                                                 max(p[1][0] for p in plates), max(p[1][1] for p in plates)))

        # Tie each dummy's top plate to the bottom-plate sheet outside the array
        for r, c in dummy:
            (px0, py0), (px1, py1) = top_plate(r, c)
            (mx0, my0), (mx1, my1) = self.places[f"XD_{r}_{c}"]
            if r == 0:
                area = box(px0, my1 + TIE_CLEARANCE, px1, my1 + tie)
            elif r == total_rows - 1:
                area = box(px0, my0 - tie, px1, my0 - TIE_CLEARANCE)
            elif c == 0:
                area = box(mx0 - tie, py0, mx0 - TIE_CLEARANCE, py1)
            else:
                area = box(mx1 + TIE_CLEARANCE, py0, mx1 + tie, py1)
            (ax0, ay0), (ax1, ay1) = area
            rect(cell, layers.TOPMETAL1, box(min(ax0, px0), min(ay0, py0), max(ax1, px1), max(ay1, py1)))
            draw.cut_array(cell, "TopVia1", area)

        # Cover every unit and every tie with one Metal5 sheet
        mims = list(self.places.values())
        (bx0, by0), (bx1, by1) = draw.grow(
            box(min(m[0][0] for m in mims), min(m[0][1] for m in mims), max(m[1][0] for m in mims), max(m[1][1] for m in mims)),
            tie,
        )
        rect(cell, layers.METAL5, box(bx0, by0, bx1, by1))

        # Land the strap on a Metal5 island above the sheet and take it down to the Metal4 pad
        low = draw.snap(by1 + METAL5_SPACE)
        top = draw.snap(low + PAD_HEIGHT)
        landing = box(middle - STRAP / 2, low, middle + STRAP / 2, top)
        neck = sheet[1][1] + RULES["TM1.b"]
        rect(cell, layers.TOPMETAL1, box(middle - STRAP / 2, neck, middle + STRAP / 2, top))

        # Narrow the strap to the sheet where it joins it, so that it keeps the TopMetal1 space to the dummies beside
        rect(cell, layers.TOPMETAL1, box(max(middle - STRAP / 2, sheet[0][0]), sheet[1][1] - RULES["TM1.a"],
                                         min(middle + STRAP / 2, sheet[1][0]), neck))
        draw.via_stack(cell, "Metal4", "Metal5", landing)
        draw.cut_array(cell, "TopVia1", landing)

        # Bring the bottom-plate sheet up beside the landing to its own Metal4 pad
        pad = box(middle - STRAP / 2 - PAD_SPACE - STRAP, low, middle - STRAP / 2 - PAD_SPACE, top)
        rect(cell, layers.METAL5, box(pad[0][0], by1 - RULES["TM1.a"], pad[1][0], top))
        rect(cell, layers.METAL4, pad)
        draw.cut_array(cell, "Via4", pad)

        made.add_port(self.plus, "Metal4", landing)
        made.add_port(self.minus, "Metal4", pad)
        return made
