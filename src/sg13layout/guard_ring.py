# Guard ring generator

import gdstk

from . import draw, layers
from .cell import LayoutCell, Netlist
from .draw import box, rect

WIDTH = 0.36  # Activ and Metal1 width of the ring: one row of contacts


def draw_ring(cell, kind, inner):
    """Draw a p+ (substrate) or n+ (well) ring around the inner box; return its outer box and its Metal1 ring."""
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


def guard_ring(name, width, height, kind="p", net=None):
    """A guard ring around an empty width x height box, as a primitive of its own."""
    net = net or ("VSS" if kind == "p" else "VDD")
    cell = gdstk.Cell(name)
    outer = draw_ring(cell, kind, box(0, 0, width, height))
    netlist = Netlist(name, [net])
    made = LayoutCell(cell, [], netlist)
    (ox0, oy0), (ox1, _) = outer
    made.add_port(net, "Metal1", box(ox0, oy0, ox1, oy0 + WIDTH))
    return made
