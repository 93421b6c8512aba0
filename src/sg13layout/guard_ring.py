# Guard ring generator

import math
from dataclasses import dataclass

import gdstk

from . import draw, layers
from .cell import LayoutCell, Netlist
from .draw import box, rect, rounded
from .mos import Mos, lift_gate

WIDTH = 0.36  # Activ and Metal1 width of the ring: one row of contacts
BODY = {"p": "VSS", "n": "VDD"}
PROBE = {"p": "nmos", "n": "pmos"}
PROBE_WIDTH = 1.0
MARGIN = 0.5  # from the probe's shapes to the inside of the ring

# Smallest inner box (width, height) of each kind: the probe as the kit's PCells draw it, with MARGIN on every side
LEAST_BOX = {"p": (2.26, 2.59), "n": (2.43, 2.72)}


def draw_ring(cell, kind, inner):
    """Draw a p+ (substrate) or n+ (well) ring around the inner box; return its outer box."""
    if kind not in ("p", "n"):
        raise ValueError(f"guard ring kind {kind!r} is neither 'p' nor 'n'")
    (x0, y0), (x1, y1) = inner
    outer = box(x0 - WIDTH, y0 - WIDTH, x1 + WIDTH, y1 + WIDTH)
    draw.ring(cell, layers.ACTIV, outer, WIDTH)
    draw.ring(cell, layers.METAL1, outer, WIDTH)
    if kind == "p":
        rule = layers.RULES["pSD.c1"]
        draw.ring(cell, layers.PSD, draw.grow(outer, rule), WIDTH + 2 * rule)
    else:
        rect(cell, layers.NWELL, draw.grow(outer, layers.RULES["NW.e"]))

    # Contacts along each side, corners left to the longer sides
    (ox0, oy0), (ox1, oy1) = outer
    sides = [
        box(ox0, oy0, ox1, oy0 + WIDTH),
        box(ox0, oy1 - WIDTH, ox1, oy1),
        box(ox0, oy0 + WIDTH, ox0 + WIDTH, oy1 - WIDTH),
        box(ox1 - WIDTH, oy0 + WIDTH, ox1, oy1 - WIDTH),
    ]
    for side in sides:
        (sx0, sy0), (sx1, sy1) = side
        if min(sx1 - sx0, sy1 - sy0) >= 0.3 and max(sx1 - sx0, sy1 - sy0) >= 0.3:
            draw.cut_array(cell, "Cont", side, enclosure=0.1)
    return outer


def bottom_side(outer):
    """The Metal1 of a ring's lower side, where its body port is labelled."""
    (x0, y0), (x1, _) = outer
    return box(x0, y0, x1, y0 + WIDTH)


def top_side(outer):
    (x0, _), (x1, y1) = outer
    return box(x0, y1 - WIDTH, x1, y1)


def check_box(name, kind, width, height):
    """Refuse a ring kind other than p and n, and an inner box that is not positive or too small for the probe."""
    if kind not in BODY:
        raise ValueError(f"{name}: guard ring kind {kind!r} is neither 'p' nor 'n'")
    for side, value in (("width", width), ("height", height)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name}: a {side} of {rounded(value)} um is no positive size")
    least_width, least_height = LEAST_BOX[kind]
    if width < least_width - 1e-9 or height < least_height - 1e-9:
        raise ValueError(
            f"{name}: a {rounded(width)} x {rounded(height)} um box is too small for the probe and {MARGIN} um of margin, "
            f"as a ring of kind {kind!r} needs at least {least_width} x {least_height} um"
        )


def probe_device(kind):
    if kind not in PROBE:
        raise ValueError(f"guard ring kind {kind!r} is neither 'p' nor 'n'")
    return Mos(PROBE[kind], PROBE_WIDTH)


def draw_probe(cell, library, device, origin):
    """Place the probe MOS and bring its drain, gate and source up to Metal2; return the three Metal2 boxes."""
    placed = device.place(cell, library, origin)
    bar = placed.gate_strap("bottom")
    terminals = placed.tracks("top")
    terminals["G"] = lift_gate(cell, bar, [(g[0][0] + g[1][0]) / 2 for g in placed.gates])
    return terminals


def guard_ring(name, width, height, kind="p", net=None, *, library):
    """A guard ring around a width x height box that holds one probe MOS whose body is the ring.

    The library must hold the probe's PCell variant (GuardRing.request asks for it). The ring's net is
    labelled on the ring alone, so a missing ring leaves the probe's body unconnected.
    """
    check_box(name, kind, width, height)
    net = net or BODY[kind]
    device = probe_device(kind)
    device.request(library)

    # Measure the probe on a scratch cell, then centre it in the box
    # A kit whose PCell draws a larger probe than LEAST_BOX allows for is caught here, after the KLayout run.
    scratch = gdstk.Cell(f"{name}_probe")
    draw_probe(scratch, library, device, (0, 0))
    (sx0, sy0), (sx1, sy1) = scratch.bounding_box()
    need = (sx1 - sx0 + 2 * MARGIN, sy1 - sy0 + 2 * MARGIN)
    if need[0] > width + 1e-9 or need[1] > height + 1e-9:
        raise ValueError(
            f"{name}: a {rounded(width)} x {rounded(height)} um box is too small for the drawn probe and {MARGIN} um of margin, "
            f"which need {rounded(need[0])} x {rounded(need[1])} um"
        )
    origin = (draw.snap((width - (sx1 - sx0)) / 2 - sx0), draw.snap((height - (sy1 - sy0)) / 2 - sy0))

    cell = gdstk.Cell(name)
    terminals = draw_probe(cell, library, device, origin)
    outer = draw_ring(cell, kind, box(0, 0, width, height))

    netlist = Netlist(name, ["D", "G", "S", net])
    netlist.add("XM1", device.model, ["D", "G", "S", net], **device.params())
    made = LayoutCell(cell, [], netlist)
    for terminal in ("D", "G", "S"):
        made.add_port(terminal, "Metal2", terminals[terminal])
    made.add_port(net, "Metal1", bottom_side(outer))
    return made


@dataclass(frozen=True)
class GuardRing:
    """A guard-ring primitive of the library: kind p (substrate, VSS) or n (well, VDD), inner box in um."""

    name: str
    kind: str
    width: float
    height: float

    def __post_init__(self):
        check_box(self.name, self.kind, self.width, self.height)

    def request(self, library):
        probe_device(self.kind).request(library)

    def draw(self, library):
        return guard_ring(self.name, self.width, self.height, self.kind, library=library)
