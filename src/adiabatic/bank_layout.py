# Load bank layout

import argparse
import re
import sys
from pathlib import Path

from adiabatic import spice_reader
from sg13layout import layers, spice
from sg13layout.cap_array import MODEL, CapArray, grid_netlist
from sg13layout.library import check_ports, write_gds
from sg13layout.pcells import PCellLibrary

ROOT = Path(__file__).resolve().parents[2]
SCHEMATIC = ROOT / "cells" / "load_bank.spice"
NAME = "load_bank"
PORTS = ["RAIL", "VSS"]
PLACE = re.compile(r"X[CD]_(\d+)_(\d+)", re.IGNORECASE)


def unit_side(netlist):
    """The side in um of the square unit that every device of the bank shares."""
    sides = set()
    for device in netlist.devices:
        if device.model.lower() != MODEL.lower():
            raise ValueError(f"{netlist.name}: {device.name} is a {device.model}, not a {MODEL}")
        sizes = {key.lower(): value for key, value in device.params.items()}
        if set(sizes) != {"w", "l"}:
            raise ValueError(f"{netlist.name}: {device.name} sets {', '.join(sorted(sizes)) or 'nothing'}, not w and l")
        width, length = (round(spice_reader.value(sizes[key]) * 1e6 / layers.GRID) * layers.GRID for key in ("w", "l"))
        if width != length:
            raise ValueError(f"{netlist.name}: {device.name} is {width:g} x {length:g} um, not square")
        sides.add(round(width, 4))
    if len(sides) != 1:
        raise ValueError(f"{netlist.name}: the units have {len(sides)} sizes ({sorted(sides)} um), not one")
    return sides.pop()


def bank_array(netlist):
    """The capacitor array that draws the schematic's bank; a schematic it cannot draw exactly is refused."""
    if netlist.name.lower() != NAME or netlist.ports != PORTS:
        raise ValueError(f"{netlist.name} {' '.join(netlist.ports)} is not the subcircuit {NAME} {' '.join(PORTS)}")
    if not netlist.devices:
        raise ValueError(f"{netlist.name} holds no device")

    # Read the grid from the instance names
    places = []
    for device in netlist.devices:
        match = PLACE.fullmatch(device.name)
        if not match:
            raise ValueError(f"{netlist.name}: {device.name} is not named X{{C,D}}_row_column")
        places.append((int(match.group(1)), int(match.group(2))))
    rows = max(r for r, _ in places) + 1 - 2
    columns = max(c for _, c in places) + 1 - 2
    if rows < 1 or columns < 1:
        raise ValueError(f"{netlist.name}: a {rows + 2} x {columns + 2} grid holds no active unit inside its dummy ring")
    array = CapArray(NAME, rows, columns, unit_side(netlist), plus=PORTS[0], minus=PORTS[1])

    # Compare the schematic with the array device by device
    problems = compare(grid_netlist(NAME, rows, columns, array.side, *PORTS), netlist)
    if problems:
        raise ValueError(f"{netlist.name} is no {rows} x {columns} array in a dummy ring: " + "; ".join(problems[:5]))
    return array


def compare(expected, found):
    """Differences of two netlists by instance name, model, nets and size."""
    problems = []
    wanted = {device.name.lower(): device for device in expected.devices}
    seen = {}
    for device in found.devices:
        if device.name.lower() in seen:
            problems.append(f"{device.name} appears twice")
        seen[device.name.lower()] = device
    for name in sorted(set(wanted) - set(seen)):
        problems.append(f"{wanted[name].name} is missing")
    for name in sorted(set(seen) - set(wanted)):
        problems.append(f"{seen[name].name} is not in the array")
    for name in sorted(set(wanted) & set(seen)):
        want, have = wanted[name], seen[name]
        if have.model.lower() != want.model.lower():
            problems.append(f"{have.name} is a {have.model}, not a {want.model}")
        if have.nets != want.nets:
            problems.append(f"{have.name} connects {' '.join(have.nets)}, not {' '.join(want.nets)}")
        sizes = {key.lower(): spice_reader.value(value) for key, value in have.params.items()}
        if sizes != {key: spice_reader.value(value) for key, value in want.params.items()}:
            problems.append(f"{have.name} has {have.params}, not {want.params}")
    return problems


def request_load_bank(netlist, pcells):
    bank_array(netlist).request(pcells)


def draw_load_bank(netlist, pcells):
    """The cell load_bank drawn from its schematic, with RAIL and VSS on Metal4 pads at the top edge."""
    array = bank_array(netlist)
    made = array.draw(pcells)
    problems = compare(made.netlist, netlist)
    if problems:
        raise RuntimeError(f"{NAME} was drawn unlike its schematic: " + "; ".join(problems[:5]))
    made.netlist = netlist
    return made


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m adiabatic.bank_layout", description=f"draw {NAME} from {SCHEMATIC.name}")
    parser.add_argument("folder", type=Path, help="output folder; the GDS goes to FOLDER/gds and the PCells to FOLDER/pcells")
    parser.add_argument("--schematic", type=Path, default=SCHEMATIC)
    options = parser.parse_args(arguments)

    try:
        netlist = spice_reader.read(options.schematic)[NAME]
    except (OSError, KeyError, ValueError) as error:
        print(f"bank_layout: no {NAME} in {options.schematic}: {error}", file=sys.stderr)
        return 1

    # Make the unit's PCell, then draw and write the bank
    try:
        pcells = PCellLibrary(options.folder / "pcells")
        request_load_bank(netlist, pcells)
        pcells.build()
        made = draw_load_bank(netlist, pcells)
        check_ports(made)
    except (RuntimeError, ValueError) as error:
        print(f"bank_layout: {error}", file=sys.stderr)
        return 1
    for sub in ("gds", "netlists"):
        (options.folder / sub).mkdir(parents=True, exist_ok=True)
    write_gds(options.folder / "gds" / f"{NAME}.gds", made)
    spice.write(options.folder / "netlists" / f"{NAME}.spice", made.netlist)
    (x0, y0), (x1, y1) = made.bounding_box()
    print(f"{NAME}: {x1 - x0:.2f} x {y1 - y0:.2f} um, {len(made.netlist.devices)} units, written to {options.folder}")
    for port in made.ports:
        (px0, py0), (px1, py1) = port.box
        print(f"  {port.name} on {port.metal} from ({px0:g}, {py0:g}) to ({px1:g}, {py1:g})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
