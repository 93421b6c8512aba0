# Primitive library table and builder

import sys
import time
from pathlib import Path

import gdstk

from . import spice
from .cap_array import CapArray
from .guard_ring import GuardRing
from .mirror import CurrentMirror
from .pcells import PCellLibrary
from .tgate import TGatePair

# Every size of every primitive; each entry has a name, request(library) and draw(library)
CELLS = [
    GuardRing("guard_ring_p_4x3", "p", 4, 3),
    GuardRing("guard_ring_p_6x4", "p", 6, 4),
    GuardRing("guard_ring_p_10x6", "p", 10, 6),
    GuardRing("guard_ring_n_4x3", "n", 4, 3),
    GuardRing("guard_ring_n_6x4", "n", 6, 4),
    GuardRing("guard_ring_n_10x6", "n", 10, 6),
    TGatePair("tgate_pair_w2", 2.0),
    TGatePair("tgate_pair_w4", 4.0),
    TGatePair("tgate_pair_w8", 8.0),
    CapArray("cap_array_2x2_u7", 2, 2, 7.0),
    CapArray("cap_array_3x3_u7", 3, 3, 7.0),
    CapArray("cap_array_4x4_u9p03", 4, 4, 9.03),
    CurrentMirror("mirror_1to1_u2", ("AB", "BA"), fingers=4),
    CurrentMirror("mirror_1to2_u3", ("ABB", "BAB", "BBA"), fingers=2),
    CurrentMirror("mirror_1to1_u8", ("ABBA", "BAAB", "ABBA", "BAAB"), fingers=2),
]


def check_ports(made):
    """Refuse a cell whose labelled ports differ from its netlist's ports."""
    labelled = [port.name for port in made.ports]
    if sorted(labelled) != sorted(made.netlist.ports) or len(set(labelled)) != len(labelled):
        raise RuntimeError(f"{made.name}: ports {labelled} are labelled, the netlist has {made.netlist.ports}")


def write_gds(path, made):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(made.cell, *made.cell.dependencies(True))
    library.write_gds(str(path))


def build(folder, cells=None, klayout="klayout"):
    """Make every PCell variant in one KLayout run, then draw and write each cell; return the drawn cells."""
    cells = CELLS if cells is None else cells
    folder = Path(folder)
    names = [primitive.name for primitive in cells]
    if len(set(names)) != len(names):
        raise ValueError(f"cell names repeat in {names}")

    # Request every variant before the one KLayout run
    pcells = PCellLibrary(folder / "pcells", klayout=klayout)
    for primitive in cells:
        primitive.request(pcells)
    print(f"pcells: {len(pcells.requests)} variants for {len(cells)} cells", flush=True)
    started = time.monotonic()
    pcells.build()
    print(f"pcells: ready in {time.monotonic() - started:.1f} s", flush=True)

    # Draw and write each cell
    for sub in ("gds", "netlists"):
        (folder / sub).mkdir(parents=True, exist_ok=True)
    made = {}
    for primitive in cells:
        drawn = primitive.draw(pcells)
        if drawn.name != primitive.name:
            raise RuntimeError(f"{primitive.name} was drawn as {drawn.name}")
        check_ports(drawn)
        write_gds(folder / "gds" / f"{drawn.name}.gds", drawn)
        spice.write(folder / "netlists" / f"{drawn.name}.spice", drawn.netlist)
        (x0, y0), (x1, y1) = drawn.bounding_box()
        print(f"{drawn.name}: {x1 - x0:.2f} x {y1 - y0:.2f} um, {len(drawn.netlist.devices)} devices", flush=True)
        made[drawn.name] = drawn
    print(f"wrote {len(made)} cells to {folder}", flush=True)
    return made


def main(argv):
    if len(argv) != 1:
        print("usage: python -m sg13layout.library OUTDIR", file=sys.stderr)
        return 2
    try:
        build(argv[0])
    except Exception as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
