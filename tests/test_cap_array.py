# Capacitor array and load bank layout

import re
from pathlib import Path

import gdstk
import pytest

from adiabatic import bank_layout, load_bank, spice_reader
from sg13layout import cap_model, layers, library
from sg13layout.cap_array import LARGEST_SIDE, PCELL, SMALLEST_SIDE, CapArray, CmimUnit, microns
from sg13layout.guard_ring import GuardRing
from sg13layout.layers import RULES
from sg13layout.pcells import PCellLibrary

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "cells" / "load_bank.spice"
ARRAYS = [cell for cell in library.CELLS if isinstance(cell, CapArray)]

# Coefficients of cap_cmim at typ that the kit's model card gives
KIT_AREA = 1.5e-15
KIT_PERIMETER = 40e-18

# Sides around the kit's steps: the smallest, the last with a top plate under the 4 um strap, the first over it
STRAP_SIDES = [2.4, 4.915, 4.92, 9.03]
STRAP_GRIDS = [(rows, columns) for columns in (1, 2, 3, 4) for rows in (1, 2, 3)]
BELOW_SMALLEST = round(SMALLEST_SIDE - layers.GRID, 3)


def golden():
    return spice_reader.read(SCHEMATIC)["load_bank"]


def mim_boxes(made):
    flat = made.cell.copy(f"{made.name}_flat").flatten()
    return [polygon.bounding_box() for polygon in flat.polygons if (polygon.layer, polygon.datatype) == layers.MIM]


def width(area):
    return area[1][0] - area[0][0]


def top_metal_pieces(made):
    flat = made.cell.copy(f"{made.name}_flat").flatten()
    shapes = [polygon for polygon in flat.polygons if (polygon.layer, polygon.datatype) == layers.TOPMETAL1]
    return gdstk.boolean(shapes, [], "or", precision=1e-4)


def centre(area):
    (x0, y0), (x1, y1) = area
    return ((x0 + x1) / 2, (y0 + y1) / 2)


def plus_faults(made, places):
    """What is wrong with the TopMetal1 of the top-plate net: a missed active unit, a dummy on it, a space under TM1.b."""
    pieces = top_metal_pieces(made)
    landing = made.port("PLUS").center
    found = [piece for piece in pieces if piece.contain(landing)]
    if len(found) != 1:
        return [f"the PLUS landing lies on {len(found)} TopMetal1 pieces"]
    plus = found[0]
    faults = []
    for name, place in places.items():
        inside = plus.contain(centre(place))
        if name.startswith("XC_") and not inside:
            faults.append(f"{name} is off the PLUS TopMetal1")
        if name.startswith("XD_") and inside:
            faults.append(f"dummy {name} is on the PLUS TopMetal1")

    # Grow the net by just under TM1.b, which must reach no other TopMetal1
    others = [piece for piece in pieces if piece is not plus]
    reach = gdstk.offset(plus, RULES["TM1.b"] - 0.002, join="round", precision=1e-4)
    near = gdstk.boolean(reach, others, "and", precision=1e-4)
    if near:
        faults.append(f"PLUS comes within {RULES['TM1.b']} um of other TopMetal1 in {len(near)} places")
    return faults


def strap_arrays():
    return [CapArray(f"strap_{rows}x{columns}_u{side}", rows, columns, side) for side in STRAP_SIDES for rows, columns in STRAP_GRIDS]


@pytest.fixture(scope="module")
def pcells(tmp_path_factory):
    made = PCellLibrary(tmp_path_factory.mktemp("pcells"))
    for array in ARRAYS + strap_arrays():
        array.request(made)
    for side in (BELOW_SMALLEST, SMALLEST_SIDE):
        made.request(PCELL, w=microns(side), l=microns(side))
    bank_layout.request_load_bank(golden(), made)
    made.build()
    return made


@pytest.fixture(scope="module")
def bank(pcells):
    return bank_layout.draw_load_bank(golden(), pcells)


# Library sizes


def test_three_sizes_with_the_bank_unit():
    sizes = {(array.rows, array.columns, array.side) for array in ARRAYS}
    print(f"capacitor arrays: {sorted(sizes)}")
    assert len(sizes) >= 3
    assert any(side == pytest.approx(load_bank.unit_size()) for _, _, side in sizes)


@pytest.mark.parametrize("array", ARRAYS, ids=lambda array: array.name)
def test_array_units_and_ports(pcells, array):
    made = array.draw(pcells)
    active = [device for device in made.netlist.devices if device.name.startswith("XC_")]
    dummy = [device for device in made.netlist.devices if device.name.startswith("XD_")]
    print(f"{made.name}: {len(active)} active units, {len(dummy)} dummies")
    assert len(active) == array.rows * array.columns
    assert len(dummy) == (array.rows + 2) * (array.columns + 2) - len(active)
    assert all(device.nets == ["PLUS", "VSS"] for device in active)
    assert all(device.nets == ["VSS", "VSS"] for device in dummy)
    assert {port.name: port.metal for port in made.ports} == {"PLUS": "Metal4", "VSS": "Metal4"}
    assert len(mim_boxes(made)) == len(made.netlist.devices)


def test_unit_off_grid_refused():
    with pytest.raises(ValueError, match="9.031 um is off the 0.005 um grid") as refusal:
        CmimUnit(9.031)
    print(refusal.value)


@pytest.mark.parametrize("side", [None, "7", True, float("nan"), float("inf")], ids=repr)
def test_unit_side_that_is_no_number_refused(side):
    with pytest.raises(ValueError, match="finite number") as refusal:
        CmimUnit(side)
    print(refusal.value)


@pytest.mark.parametrize("rows, columns, phrase", [
    (0, 1, "at least one active unit, not 0 x 1"),
    (1, 0, "at least one active unit, not 1 x 0"),
    (1.5, 2, "whole numbers"),
    (2, "3", "whole numbers"),
    (True, 2, "whole numbers"),
])
def test_bad_grid_refused(rows, columns, phrase):
    with pytest.raises(ValueError, match=phrase) as refusal:
        CapArray("cap_array_bad", rows, columns, 7.0)
    print(refusal.value)


# Unit side bounds


def test_smallest_side_is_the_first_clean_one(pcells):
    widths = {}
    for side in (BELOW_SMALLEST, SMALLEST_SIDE):
        cell = pcells.cell(pcells.request(PCELL, w=microns(side), l=microns(side)))
        tops = [polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layers.TOPMETAL1]
        assert len(tops) == 1
        (x0, y0), (x1, y1) = tops[0]
        widths[side] = min(x1 - x0, y1 - y0)
        print(f"cmim of {side} um: TopMetal1 square {x1 - x0:.3f} x {y1 - y0:.3f} um")
    assert widths[BELOW_SMALLEST] < RULES["TM1.a"]
    assert widths[SMALLEST_SIDE] >= RULES["TM1.a"]


@pytest.mark.parametrize("side, accepted", [
    (1.7, False), (2.2, False), (BELOW_SMALLEST, False), (SMALLEST_SIDE, True),
    (LARGEST_SIDE, True), (LARGEST_SIDE + layers.GRID, False),
])
def test_unit_side_bounds(side, accepted):
    if accepted:
        assert CmimUnit(side).side == side
        return
    with pytest.raises(ValueError, match="TM1.a|MIM.g") as refusal:
        CapArray(f"cap_array_1x1_u{side}", 1, 1, side)
    print(refusal.value)


def test_messages_round_their_numbers():
    with pytest.raises(ValueError) as refusal:
        CmimUnit(0.7 * 3)
    print(refusal.value)
    assert "a cmim unit of 2.1 um is under 2.4 um" in str(refusal.value)
    assert "2.0999" not in str(refusal.value)


class OneVariant:
    """A PCell library whose every variant is the given cell."""

    def __init__(self, cell):
        self.made = cell

    def cell(self, name):
        return self.made


def with_top_plate(cell, width, height):
    changed = cell.copy(f"{cell.name}_changed")
    changed.remove(*[polygon for polygon in changed.polygons if (polygon.layer, polygon.datatype) == layers.TOPMETAL1])
    changed.add(gdstk.rectangle((0.3, 0.3), (0.3 + width, 0.3 + height), layer=layers.TOPMETAL1[0], datatype=layers.TOPMETAL1[1]))
    return changed


@pytest.mark.parametrize("width, height, accepted", [
    (1.64, 1.64, True), (1.635, 2.0, False), (2.0, 1.635, False),
])
def test_drawn_top_plate_checked_against_tm1a(pcells, width, height, accepted):
    unit = CmimUnit(7.0)
    library = OneVariant(with_top_plate(pcells.cell(unit.variant), width, height))
    if accepted:
        assert unit.shapes(library)["top"] == ((0.3, 0.3), (0.3 + width, 0.3 + height))
        return
    with pytest.raises(RuntimeError, match="TM1.a") as refusal:
        unit.shapes(library)
    print(refusal.value)
    assert "1.635" in str(refusal.value)


# Top-plate strap


@pytest.mark.parametrize("array", strap_arrays(), ids=lambda array: array.name)
def test_strap_joins_only_the_active_plates(pcells, array):
    made = array.draw(pcells)
    faults = plus_faults(made, array.places)
    (x0, y0), (x1, y1) = made.bounding_box()
    print(f"{array.name}: {x1 - x0:.2f} x {y1 - y0:.2f} um, {faults or 'PLUS on the active plates alone'}")
    assert faults == []


def add_top_metal(cell, area):
    (x0, y0), (x1, y1) = area
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layers.TOPMETAL1[0], datatype=layers.TOPMETAL1[1]))


def bridge_to_dummy(made, places):
    (dx, dy), (ax, _) = centre(places["XD_1_0"]), centre(places["XC_1_1"])
    add_top_metal(made.cell, ((dx, dy - 1), (ax, dy + 1)))


def metal_near_the_landing(made, places):
    (_, y0), (x1, _) = made.port("PLUS").box
    add_top_metal(made.cell, ((x1 + 1.0, y0), (x1 + 3.0, y0 + 2.0)))


def sheet_removed(made, places):
    bottom = centre(places["XC_3_1"])
    made.cell.remove(*[polygon for polygon in made.cell.polygons
                       if (polygon.layer, polygon.datatype) == layers.TOPMETAL1 and polygon.contain(bottom)])


@pytest.mark.parametrize("spoil, phrase", [
    (bridge_to_dummy, "dummy XD_1_0 is on the PLUS TopMetal1"),
    (metal_near_the_landing, "PLUS comes within 1.64 um of other TopMetal1 in 1 places"),
    (sheet_removed, "XC_3_1 is off the PLUS TopMetal1"),
], ids=lambda item: getattr(item, "__name__", "phrase"))
def test_strap_check_finds_a_spoiled_top_plate_net(pcells, spoil, phrase):
    array = CapArray("strap_3x1_u9p03", 3, 1, 9.03)
    made = array.draw(pcells)
    assert plus_faults(made, array.places) == []
    spoil(made, array.places)
    faults = plus_faults(made, array.places)
    print(faults)
    assert phrase in faults


# Values file of the cap bench


def test_values_file_written_with_an_array(tmp_path):
    array = next(array for array in ARRAYS if array.name == "cap_array_1x1_u2p4")
    library.build(tmp_path, cells=[array])
    text = (tmp_path / library.CAP_VALUES).read_text()
    print(text)
    assert ".param cap_array_1x1_u2p4_ff = " in text


def test_values_file_left_out_without_an_array(tmp_path):
    ring = GuardRing("guard_ring_p_4x3", "p", 4, 3)
    (tmp_path / library.CAP_VALUES).write_text(".param cap_array_2x2_u7_ff = 298.48\n")
    made = library.build(tmp_path, cells=[ring])
    print(sorted(path.name for path in tmp_path.iterdir()))
    assert sorted(made) == [ring.name]
    assert (tmp_path / "gds" / f"{ring.name}.gds").exists()
    assert not (tmp_path / library.CAP_VALUES).exists()


def test_coefficients_read_in_the_layout_package():
    assert load_bank.coefficients is cap_model.coefficients
    assert cap_model.coefficients("typ").area == pytest.approx(KIT_AREA, rel=1e-9)
