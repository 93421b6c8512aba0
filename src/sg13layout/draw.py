# Drawing helpers: rectangles, cut arrays and via stacks

import math

import gdstk

from . import layers
from .layers import RULES

# Cut size, space and the metal enclosure used on every side
CUTS = {
    "Cont": (layers.CONT, RULES["Cnt.a"], 0.2, RULES["M1.c1"]),
    "Via1": (layers.VIA1, RULES["V1.a"], 0.29, RULES["V1.c1"]),
    "Via2": (layers.VIA2, RULES["Vn.a"], 0.29, RULES["Vn.c1"]),
    "Via3": (layers.VIA3, RULES["Vn.a"], 0.29, RULES["Vn.c1"]),
    "Via4": (layers.VIA4, RULES["Vn.a"], 0.29, RULES["Vn.c1"]),
    "TopVia1": (layers.TOPVIA1, RULES["TV1.a"], RULES["TV1.b"], RULES["TV1.d"]),
}
# Space between cuts in one line, from the kit's rules
CUT_SPACE = {"Cont": "Cnt.b", "Via1": "V1.b", "Via2": "Vn.b", "Via3": "Vn.b", "Via4": "Vn.b", "TopVia1": "TV1.b"}
CUT_ABOVE = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4", "Metal5": "TopVia1"}


def rounded(value, places=3):
    """Text of a number, or of nested tuples of numbers, to at most three decimals, for messages."""
    if isinstance(value, (tuple, list)):
        return "(" + ", ".join(rounded(item, places) for item in value) + ")"
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        return repr(value)
    text = f"{value:.{places}f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def snap(value):
    return round(round(value / layers.GRID) * layers.GRID, 4)


def box(x0, y0, x1, y1):
    """A box with ordered, grid-snapped corners."""
    return ((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))))


def grow(area, dx, dy=None):
    (x0, y0), (x1, y1) = area
    dy = dx if dy is None else dy
    return box(x0 - dx, y0 - dy, x1 + dx, y1 + dy)


def rect(cell, layer, area):
    (x0, y0), (x1, y1) = area
    if x1 - x0 <= 0 or y1 - y0 <= 0:
        raise ValueError(f"{cell.name}: empty rectangle on {layer}")
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1]))
    return box(x0, y0, x1, y1)


def ring(cell, layer, outer, width):
    """A closed rectangular ring, drawn as four rectangles."""
    (x0, y0), (x1, y1) = outer
    rect(cell, layer, box(x0, y0, x1, y0 + width))
    rect(cell, layer, box(x0, y1 - width, x1, y1))
    rect(cell, layer, box(x0, y0 + width, x0 + width, y1 - width))
    rect(cell, layer, box(x1 - width, y0 + width, x1, y1 - width))


def cut_array(cell, kind, area, enclosure=None):
    """Fill an area with as many cuts as fit inside the given enclosure; return the count."""
    layer, size, space, default = CUTS[kind]
    enclosure = default if enclosure is None else enclosure
    (x0, y0), (x1, y1) = area
    counts = []
    for length in (x1 - x0, y1 - y0):
        room = length - 2 * enclosure
        count = math.floor((room + space) / (size + space) + 1e-9)
        if count < 1:
            raise ValueError(f"{cell.name}: {kind} does not fit in {area}")
        counts.append(count)
    spans = [count * size + (count - 1) * space for count in counts]
    # Keep both ends on the grid, so the array is centred to within one grid step
    start_x = snap(x0 + ((x1 - x0) - spans[0]) / 2)
    start_y = snap(y0 + ((y1 - y0) - spans[1]) / 2)
    for i in range(counts[0]):
        for j in range(counts[1]):
            cx = start_x + i * (size + space)
            cy = start_y + j * (size + space)
            rect(cell, layer, box(cx, cy, cx + size, cy + size))
    return counts[0] * counts[1]


def cut_column(cell, kind, x, low, high, space=None):
    """Stack as many cuts of a kind as fit between low and high, centred on x; return their boxes.

    The caller provides the metal around them. A column that holds no cut is refused.
    """
    layer, size, _, _ = CUTS[kind]
    space = RULES[CUT_SPACE[kind]] if space is None else space
    count = math.floor((high - low + space) / (size + space) + 1e-9)
    if count < 1:
        raise ValueError(f"{cell.name}: no {kind} fits between y = {low:.3f} and {high:.3f}")
    span = count * size + (count - 1) * space
    start = snap(low + ((high - low) - span) / 2)
    if start < low - 1e-9:
        start = snap(start + layers.GRID)
    cuts = []
    for index in range(count):
        y = start + index * (size + space)
        cuts.append(rect(cell, layer, box(x - size / 2, y, x + size / 2, y + size)))
    if cuts[-1][1][1] > high + 1e-9:
        raise ValueError(f"{cell.name}: {kind} column at x = {x:.3f} does not fit on the grid")
    return cuts


def via_stack(cell, bottom, top, area):
    """Draw every metal from bottom to top over the area and the cuts between them."""
    names = layers.METALS
    low, high = names.index(bottom), names.index(top)
    if low > high:
        raise ValueError(f"via stack from {bottom} down to {top}")
    for index in range(low, high + 1):
        rect(cell, layers.METAL_LAYER[names[index]], area)
    for index in range(low, high):
        cut_array(cell, CUT_ABOVE[names[index]], area)
    return area


def label(cell, text, metal, point):
    layer = layers.METAL_LAYER[metal]
    cell.add(gdstk.Label(text, point, layer=layer[0], texttype=layers.LABEL_DATATYPE))


def cut(cell, kind, center):
    """One cut of a kind centred on a point; return its box."""
    layer, size, _, _ = CUTS[kind]
    x, y = center
    return rect(cell, layer, box(x - size / 2, y - size / 2, x + size / 2, y + size / 2))
