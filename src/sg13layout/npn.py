# npn13G2 in a substrate ring

import math
from dataclasses import dataclass

import gdstk

from . import draw, layers
from .cell import LayoutCell, Netlist
from .draw import box, rect, rounded
from .guard_ring import WIDTH, bottom_side, draw_ring
from .layers import RULES
from .pcells import variant_name

MODEL = "npn13G2"
PCELL = "npn13G2"

# Ports in the model's pin order (c b e bn), with the substrate on VSS
PORTS = ["C", "B", "E", "VSS"]

# Emitter counts of the PCell's Nx range, which is also the model's valid range
EMITTERS = range(1, 11)

# Emitter window as the PCell draws it by default, length le along y and width we along x
EMITTER_LENGTH = 0.9
EMITTER_WIDTH = 0.07
EMITTER_WINDOW = (33, 0)  # EmWind

METAL1_PIN = (8, 2)
COLUMN = 1.0  # width of the Metal2 columns that bring C and B out
METAL2_END = 0.005  # Metal2 enclosure of Via1 on the side that faces the emitter band


def microns(value):
    return f"{value:g}u"


def check_emitters(emitters):
    """Refuse an emitter count outside 1 to 10, which the PCell would still draw (Nx = 0 and 11 were tried)."""
    if isinstance(emitters, bool) or not isinstance(emitters, int) or emitters not in EMITTERS:
        raise ValueError(
            f"Nx = {emitters!r} is outside the npn13G2 PCell's range {EMITTERS.start} to {EMITTERS.stop - 1}"
        )
    return emitters


def npn_netlist(name, emitters):
    netlist = Netlist(name, list(PORTS))
    netlist.add("XQ1", MODEL, list(PORTS), Nx=emitters, le=microns(EMITTER_LENGTH), we=microns(EMITTER_WIDTH))
    return netlist


def shapes_on(cell, layer):
    found = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == layer:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.append(box(x0, y0, x1, y1))
    return found


def via_row(cell, strap, middle):
    """Centre a row of Via1 on a Metal1 strap, across COLUMN less the Metal2 end enclosure; return its box."""
    size, space = RULES["V1.a"], RULES["V1.b"]
    room = COLUMN - 2 * RULES["V1.c1"]
    count = math.floor((room + space) / (size + space) + 1e-9)
    (_, sy0), (_, sy1) = strap
    if count < 1 or sy1 - sy0 < size + 2 * RULES["V1.c"]:
        raise ValueError(f"{cell.name}: no Via1 fits on the strap {rounded(strap)}")
    span = count * size + (count - 1) * space
    start = draw.snap(middle - span / 2)
    y = draw.snap((sy0 + sy1) / 2 - size / 2)
    for index in range(count):
        x = start + index * (size + space)
        rect(cell, layers.VIA1, box(x, y, x + size, y + size))
    return box(start, y, start + span, y + size)


@dataclass(frozen=True)
class Npn:
    """One npn13G2 with emitters (Nx) emitter windows, in a p+ ring that ties the substrate to VSS."""

    name: str
    emitters: int

    def __post_init__(self):
        check_emitters(self.emitters)

    def pcell_params(self):
        return {"Nx": str(self.emitters)}

    @property
    def variant(self):
        return variant_name(PCELL, self.pcell_params())

    def request(self, library):
        return library.request(PCELL, **self.pcell_params())

    def netlist(self):
        return npn_netlist(self.name, self.emitters)

    def device_shapes(self, library):
        """The PCell's p+ frame, collector and base straps and emitter band; the emitter windows are checked."""
        device = library.cell(self.variant)

        # Check the emitter windows against the netlist's Nx, le and we
        windows = shapes_on(device, EMITTER_WINDOW)
        if len(windows) != self.emitters:
            raise RuntimeError(f"{self.variant}: the PCell draws {len(windows)} emitter windows, not {self.emitters}")
        for (x0, y0), (x1, y1) in windows:
            if abs(x1 - x0 - EMITTER_WIDTH) > 1e-6 or abs(y1 - y0 - EMITTER_LENGTH) > 1e-6:
                raise RuntimeError(
                    f"{self.variant}: an emitter window is {x1 - x0:.3f} x {y1 - y0:.3f} um, "
                    f"not {EMITTER_WIDTH} x {EMITTER_LENGTH} um"
                )

        # Take the largest Activ shape as the p+ frame around the device
        actives = shapes_on(device, layers.ACTIV)
        if not actives:
            raise RuntimeError(f"{self.variant}: the PCell draws no Activ")
        frame = max(actives, key=lambda a: (a[1][0] - a[0][0]) * (a[1][1] - a[0][1]))

        # Tell the collector strap (above the emitters) from the base strap (below) by their Metal1 pins
        pins = shapes_on(device, METAL1_PIN)
        above = [pin for pin in pins if pin[0][1] > 0]
        below = [pin for pin in pins if pin[1][1] < 0]
        bands = shapes_on(device, layers.METAL2)
        if len(above) != 1 or len(below) != 1 or len(bands) != 1:
            raise RuntimeError(
                f"{self.variant}: expected one collector pin, one base pin and one emitter band, "
                f"found {len(above)}, {len(below)} and {len(bands)}"
            )
        return {"frame": frame, "C": above[0], "B": below[0], "E": bands[0]}

    def draw(self, library):
        found = self.device_shapes(library)
        cell = gdstk.Cell(self.name)
        cell.add(gdstk.Reference(library.cell(self.variant), (0, 0)))

        # Draw the ring on the PCell's p+ frame, outer edges together
        # The PCell draws this Activ frame without contacts, so the ring's contacts make it the substrate tie.
        outer = draw_ring(cell, "p", draw.grow(found["frame"], -WIDTH))
        if outer != found["frame"]:
            raise RuntimeError(f"{self.name}: the ring {rounded(outer)} does not lie on the PCell's frame {rounded(found['frame'])}")
        (ox0, oy0), (ox1, oy1) = outer

        # Bring the collector up and the base down across the ring on Metal2
        (ex0, ey0), (ex1, ey1) = found["E"]
        middle = draw.snap((ex0 + ex1) / 2)
        left, right = middle - COLUMN / 2, middle + COLUMN / 2
        cuts = via_row(cell, found["C"], middle)
        collector = rect(cell, layers.METAL2, box(left, cuts[0][1] - METAL2_END, right, oy1))
        cuts = via_row(cell, found["B"], middle)
        base = rect(cell, layers.METAL2, box(left, oy0, right, cuts[1][1] + METAL2_END))

        # Check the space of both columns to the wide emitter band
        space = RULES["Mn.e"]
        if collector[0][1] - ey1 < space - 1e-9 or ey0 - base[1][1] < space - 1e-9:
            raise RuntimeError(f"{self.name}: a Metal2 column comes within {space} um of the emitter band")

        # Bring the emitter band out to the right across the ring
        emitter = rect(cell, layers.METAL2, box(ex0, ey0, ox1, ey1))

        made = LayoutCell(cell, [], self.netlist())
        made.add_port("C", "Metal2", collector)
        made.add_port("B", "Metal2", base)
        made.add_port("E", "Metal2", emitter)
        made.add_port("VSS", "Metal1", bottom_side(outer))
        return made
