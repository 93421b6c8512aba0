# MOS devices from the kit's PCells, with gate strap and source and drain tracks

from dataclasses import dataclass

import gdstk

from . import draw, layers
from .pcells import variant_name
from .draw import box, rect

MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}


def finger_width(w, ng):
    """The finger width in um; the kit PCell only draws contacts on fingers of 0.3 um or more, or on 10 nm steps."""
    finger = w / ng
    if finger < 0.15 - 1e-9:
        raise ValueError(f"finger of {finger:.3f} um is under the kit minimum of 0.15 um")
    steps = finger / 0.01
    if finger < 0.3 and abs(steps - round(steps)) > 1e-6:
        raise ValueError(f"finger of {finger:.4f} um is under 0.3 um and no multiple of 10 nm, so the PCell draws no contacts")
    return finger


def microns(value):
    return f"{value:.4g}u"


@dataclass
class Mos:
    """A MOS device of the kit: kind nmos or pmos, total width w and length l in um, ng fingers."""

    kind: str
    w: float
    l: float = 0.13
    ng: int = 1

    def __post_init__(self):
        if self.kind not in MODELS:
            raise ValueError(f"unknown MOS kind {self.kind}")
        finger_width(self.w, self.ng)

    @property
    def model(self):
        return MODELS[self.kind]

    @property
    def finger(self):
        return self.w / self.ng

    @property
    def variant(self):
        return variant_name(self.kind, {"w": microns(self.w), "l": microns(self.l), "ng": str(self.ng)})

    def request(self, library):
        return library.request(self.kind, w=microns(self.w), l=microns(self.l), ng=self.ng)

    def params(self):
        return {"w": microns(self.w), "l": microns(self.l), "ng": self.ng}

    def place(self, cell, library, origin):
        """Place a reference to the PCell variant with its Activ corner at origin."""
        return PlacedMos(self, cell, library.cell(self.variant), origin)


class PlacedMos:
    def __init__(self, device, cell, variant, origin):
        self.device = device
        self.cell = cell
        self.origin = origin
        cell.add(gdstk.Reference(variant, origin))
        ox, oy = origin

        def boxes(layer):
            found = [p.bounding_box() for p in variant.polygons if (p.layer, p.datatype) == layer]
            # The kit's PCells draw some shapes twice
            return sorted({box(x0 + ox, y0 + oy, x1 + ox, y1 + oy) for (x0, y0), (x1, y1) in found})

        actives = boxes(layers.ACTIV)
        self.active = max(actives, key=lambda b: (b[1][0] - b[0][0]) * (b[1][1] - b[0][1]))
        self.gates = boxes(layers.GATPOLY)
        self.strips = [b for b in boxes(layers.METAL1) if b[1][1] - b[0][1] >= device.finger - 1e-6]
        if len(self.gates) != device.ng or len(self.strips) != device.ng + 1:
            raise RuntimeError(f"{variant.name}: expected {device.ng} gates and {device.ng + 1} contact strips, found {len(self.gates)} and {len(self.strips)}")
        self.well = boxes(layers.NWELL)
        self.bbox = variant.bounding_box()
        self.bbox = box(self.bbox[0][0] + ox, self.bbox[0][1] + oy, self.bbox[1][0] + ox, self.bbox[1][1] + oy)

    @property
    def bottom(self):
        return self.active[0][1]

    @property
    def top(self):
        return self.active[1][1]

    def sources(self):
        return self.strips[0::2]

    def drains(self):
        return self.strips[1::2]

    def gate_strap(self, side="bottom"):
        """Join the gate fingers with a poly bar outside the Activ, contact it and return its Metal1 bar."""
        rules = layers.RULES
        sign = -1 if side == "bottom" else 1
        edge = self.bottom if side == "bottom" else self.top
        half = rules["Cnt.a"] / 2
        # Contacts at Metal1 space from the contact strips, which end at the Activ edge
        near = edge + sign * max(rules["Cnt.e"], rules["M1.b"])
        far = near + sign * rules["Cnt.a"]
        centers = [(g[0][0] + g[1][0]) / 2 for g in self.gates]
        reach = half + rules["Cnt.d"]
        poly = box(centers[0] - reach, near - sign * rules["Cnt.d"], centers[-1] + reach, far + sign * rules["Cnt.d"])
        if abs(min(abs(poly[0][1] - edge), abs(poly[1][1] - edge))) < rules["Gat.d"] - 1e-9:
            raise RuntimeError("gate strap poly is too near the Activ")
        rect(self.cell, layers.GATPOLY, poly)
        for gate in self.gates:
            # Reach the bar from each finger's end
            rect(self.cell, layers.GATPOLY, box(gate[0][0], edge, gate[1][0], far))
        for x in centers:
            rect(self.cell, layers.CONT, box(x - half, near, x + half, far))
        # Metal1 bar deep enough for a Via1, widened on short rows to the Metal1 area
        depth = 0.21
        reach = max(half + rules["M1.c1"], (rules["M1.d"] / depth - (centers[-1] - centers[0])) / 2 + layers.GRID)
        metal = box(centers[0] - reach, near, centers[-1] + reach, near + sign * depth)
        rect(self.cell, layers.METAL1, metal)
        return metal

    def strip_via(self, strip, where):
        """Drop a Via1 on a contact strip near its top or bottom end; return the via's box."""
        (x0, y0), (x1, y1) = strip
        center = (x0 + x1) / 2
        size = layers.RULES["V1.a"]
        if where == "bottom":
            cut = box(center - size / 2, y0 + 0.055, center + size / 2, y0 + 0.055 + size)
        else:
            cut = box(center - size / 2, y1 - 0.055 - size, center + size / 2, y1 - 0.055)
        rect(self.cell, layers.VIA1, cut)
        rect(self.cell, layers.METAL1, draw.grow(cut, 0.01, 0.05))
        return cut

    def tracks(self, source_side="top"):
        """Tie the sources to one Metal2 track and the drains to another, both over the Activ; return both."""
        drain_side = "bottom" if source_side == "top" else "top"
        made = {}
        for name, strips, side in (("S", self.sources(), source_side), ("D", self.drains(), drain_side)):
            cuts = [self.strip_via(strip, side) for strip in strips]
            track = box(min(c[0][0] for c in cuts) - 0.05, cuts[0][0][1] - 0.005, max(c[1][0] for c in cuts) + 0.05, cuts[0][1][1] + 0.005)
            length = track[1][0] - track[0][0]
            if length < 0.75:
                # Grow a short track to the Metal2 minimum area
                middle = (track[0][0] + track[1][0]) / 2
                track = box(middle - 0.375, track[0][1], middle + 0.375, track[1][1])
            rect(self.cell, layers.METAL2, track)
            made[name] = track
        gap = made["S"][0][1] - made["D"][1][1] if source_side == "top" else made["D"][0][1] - made["S"][1][1]
        if gap < layers.RULES["Mn.b"] - 1e-9:
            raise RuntimeError(f"fingers of {self.device.finger:.2f} um are too short for two Metal2 tracks")
        return made


def lift_gate(cell, bar, centers):
    """Drop Via1 cuts at the given x along a Metal1 gate bar and cover them with Metal2; return the Metal2 bar."""
    (_, y0), (_, y1) = bar
    middle = draw.snap((y0 + y1) / 2)
    cuts = [draw.cut(cell, "Via1", (draw.snap(x), middle)) for x in centers]
    left = min(c[0][0] for c in cuts) - layers.RULES["V1.c1"]
    right = max(c[1][0] for c in cuts) + layers.RULES["V1.c1"]
    # Grow a short bar to the Metal2 minimum area
    shortest = layers.RULES["Mn.d"] / (layers.RULES["Vn.a"] + 0.01) + layers.GRID
    if right - left < shortest:
        center = (left + right) / 2
        left, right = center - shortest / 2, center + shortest / 2
    return rect(cell, layers.METAL2, box(left, cuts[0][0][1] - 0.005, right, cuts[0][1][1] + 0.005))
