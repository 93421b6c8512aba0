# Driver layout build

import sys
from pathlib import Path

import gdstk

from sg13layout.pcells import PCellLibrary

from . import bank_layout, clock_layout, cmos_layout, driver_layout, spice_reader, stage_layout, symmetry

ROOT = Path(__file__).resolve().parents[2]
CELLS = ["stage1", "stage2", "stage3"]
CMOS = "cmos_control"
CMOS_SOURCES = ["cmos_gates", "cmos_control"]
TOP = "adiabatic_driver"
BANK = "load_bank"
BIT = "driver_bit"


def write_gds(made, path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(made.cell, *made.cell.dependencies(True))
    library.write_gds(str(path))


def build(folder, cells=CELLS, schematics=ROOT / "cells"):
    folder = Path(folder)
    (folder / "gds").mkdir(parents=True, exist_ok=True)

    # Read the golden schematics
    netlists = {}
    for name in cells:
        print(f"reading {schematics / name}.spice")
        netlists.update(spice_reader.read(schematics / f"{name}.spice"))

    cmos = spice_reader.flatten(spice_reader.read(*(schematics / f"{name}.spice" for name in CMOS_SOURCES)), CMOS)

    # Refuse a stage whose complement half is not the mirror of its true half
    for name in cells:
        symmetry.check(netlists[name])

    # Make every device variant in one KLayout run
    pcells = PCellLibrary(folder / "pcells")
    for name in cells:
        for mos, _ in stage_layout.devices_of(netlists[name]).values():
            mos.request(pcells)
    for mos, _ in stage_layout.devices_of(cmos).values():
        mos.request(pcells)
    bank = spice_reader.read(schematics / f"{BANK}.spice")[BANK]
    bank_layout.request_load_bank(bank, pcells)
    clock = spice_reader.flatten(spice_reader.read(*(schematics / f"{name}.spice" for name in clock_layout.SOURCES)), clock_layout.TOP)
    clock_layout.request(clock, pcells)
    print(f"making {len(pcells.requests)} PCell variants")
    pcells.build()

    # Draw and write each cell
    drawn = {}
    for name in cells:
        made = stage_layout.draw_stage(netlists[name], pcells)
        drawn[name] = made
        write_gds(made, folder / "gds" / f"{name}.gds")
        print(f"wrote {folder / 'gds' / name}.gds, {made.area_um2():.1f} um2")
    made = cmos_layout.draw_cmos(cmos, pcells)
    write_gds(made, folder / "gds" / f"{CMOS}.gds")
    print(f"wrote {folder / 'gds' / CMOS}.gds, {made.area_um2():.1f} um2")
    drawn[CMOS] = made

    # Assemble the driver from the drawn cells
    sources = [schematics / f"{name}.spice" for name in CMOS_SOURCES + list(cells) + [TOP, BANK, BIT]]
    tops = spice_reader.read(*sources)
    driver = driver_layout.draw_adiabatic_driver(tops[TOP], drawn)
    loads = bank_layout.draw_load_bank(bank, pcells)
    bit = driver_layout.draw_driver_bit(tops[BIT], driver, loads)
    for made in (driver, loads, bit):
        write_gds(made, folder / "gds" / f"{made.name}.gds")
        print(f"wrote {folder / 'gds' / made.name}.gds, {made.area_um2():.1f} um2")

    # Draw the power clock on its own
    made = clock_layout.draw_power_clock(clock, pcells)
    write_gds(made, folder / "gds" / f"{made.name}.gds")
    print(f"wrote {folder / 'gds' / made.name}.gds, {made.area_um2():.1f} um2")


def main(argv):
    if len(argv) != 2:
        print("usage: python -m adiabatic.build OUTDIR")
        return 2
    build(argv[1])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
