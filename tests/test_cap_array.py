# Capacitor array and load bank layout

import re
from pathlib import Path

import gdstk
import pytest

from adiabatic import bank_layout, load_bank, spice_reader
from sg13layout import layers, library
from sg13layout.cap_array import CapArray, CmimUnit
from sg13layout.pcells import PCellLibrary

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "cells" / "load_bank.spice"
ARRAYS = [cell for cell in library.CELLS if isinstance(cell, CapArray)]

# Coefficients of cap_cmim at typ that the kit's model card gives
KIT_AREA = 1.5e-15
KIT_PERIMETER = 40e-18


def golden():
    return spice_reader.read(SCHEMATIC)["load_bank"]


def mim_boxes(made):
    flat = made.cell.copy(f"{made.name}_flat").flatten()
    return [polygon.bounding_box() for polygon in flat.polygons if (polygon.layer, polygon.datatype) == layers.MIM]


def width(area):
    return area[1][0] - area[0][0]


@pytest.fixture(scope="module")
def pcells(tmp_path_factory):
    made = PCellLibrary(tmp_path_factory.mktemp("pcells"))
    for array in ARRAYS:
        array.request(made)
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
    with pytest.raises(ValueError, match="grid"):
        CmimUnit(9.031)


# Load bank


def test_bank_ports_on_the_top_edge(bank):
    top = bank.bounding_box()[1][1]
    for port in bank.ports:
        print(f"{port.name} on {port.metal}: {port.box}")
        assert port.metal == "Metal4"
        assert width(port.box) >= 2.0
        assert port.box[1][1] == pytest.approx(top)
    assert sorted(port.name for port in bank.ports) == ["RAIL", "VSS"]


def test_bank_units_match_the_schematic(bank):
    schematic = golden()
    side = load_bank.unit_size()
    assert bank.name == "load_bank"
    assert bank.netlist.ports == schematic.ports == ["RAIL", "VSS"]
    assert len(bank.netlist.devices) == len(schematic.devices) == 36

    # Check every drawn MIM against the unit of the schematic
    boxes = mim_boxes(bank)
    print(f"{len(boxes)} MIM squares, unit {side} um")
    assert len(boxes) == len(schematic.devices)
    for device in schematic.devices:
        assert spice_reader.value(device.params["w"]) == pytest.approx(side * 1e-6)
        assert spice_reader.value(device.params["l"]) == pytest.approx(side * 1e-6)
    for (x0, y0), (x1, y1) in boxes:
        assert (x1 - x0, y1 - y0) == pytest.approx((side, side))


@pytest.mark.parametrize(
    "old, new, phrase",
    [
        ("XD_0_0 VSS VSS", "XD_0_0 RAIL VSS", "connects RAIL VSS"),
        ("XC_2_2 RAIL VSS cap_cmim w=9.03u", "XC_2_2 RAIL VSS cap_cmim w=9.5u", "not square"),
        ("XD_5_5 VSS VSS cap_cmim w=9.03u l=9.03u\n", "", "XD_5_5 is missing"),
        ("XC_1_1 RAIL", "XR_1_1 RAIL", "not named"),
        (".subckt load_bank RAIL VSS", ".subckt load_bank RAIL VSS VDD", "is not the subcircuit"),
    ],
)
def test_mismatching_schematic_refused(pcells, tmp_path, old, new, phrase):
    text = SCHEMATIC.read_text()
    assert old in text
    path = tmp_path / "load_bank.spice"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(ValueError, match=phrase) as refusal:
        bank_layout.draw_load_bank(spice_reader.read(path)["load_bank"], pcells)
    print(refusal.value)


def test_garbled_schematic_refused(tmp_path):
    path = tmp_path / "load_bank.spice"
    path.write_text(SCHEMATIC.read_text().replace("XC_1_1 RAIL VSS cap_cmim w=9.03u", "XC_1_1 RAIL VSS cap_cmim w=9.03q", 1))
    with pytest.raises(ValueError, match="bad parameter") as refusal:
        spice_reader.read(path)
    print(refusal.value)


# Capacitance by hand


def test_bank_capacitance_by_hand(pcells):
    kit = load_bank.coefficients("typ")
    assert kit.area == pytest.approx(KIT_AREA, rel=1e-9)
    assert kit.perimeter == pytest.approx(KIT_PERIMETER, rel=1e-9)

    # Add up area and edge of the drawn active units
    array = bank_layout.bank_array(golden())
    array.draw(pcells)
    active = [place for name, place in array.places.items() if name.startswith("XC_")]
    area = sum(width(place) * (place[1][1] - place[0][1]) for place in active)
    edge = sum(2 * (width(place) + place[1][1] - place[0][1]) for place in active)
    hand = KIT_AREA * area + KIT_PERIMETER * edge
    side = load_bank.unit_size()
    print(f"{len(active)} units: {area:.1f} um2 and {edge:.1f} um of edge, {hand * 1e15:.2f} fF")

    # Compare with the generator's code and the figure it wrote into the schematic
    stated = re.search(r"([\d.]+) fF from RAIL to VSS", SCHEMATIC.read_text())
    assert stated, "the schematic states no capacitance"
    print(f"generator {load_bank.bank_capacitance(side, strap_farad=0.0) * 1e15:.2f} fF, schematic states {stated.group(1)} fF")
    assert len(active) == 16
    assert load_bank.bank_capacitance(side, strap_farad=0.0) == pytest.approx(hand, rel=1e-6)
    assert float(stated.group(1)) * 1e-15 == pytest.approx(hand, rel=1e-3)


def test_bank_gds_written(tmp_path):
    assert bank_layout.main([str(tmp_path)]) == 0
    written = gdstk.read_gds(str(tmp_path / "gds" / "load_bank.gds"))
    names = [cell.name for cell in written.top_level()]
    print(f"top cells {names}, {len(written.cells)} cells in all")
    assert names == ["load_bank"]
    assert any(cell.name.startswith("cmim_") for cell in written.cells), "no cmim PCell subcell"
    labels = {label.text: (label.layer, label.texttype) for label in written.top_level()[0].labels}
    assert labels == {"RAIL": (layers.METAL4[0], layers.LABEL_DATATYPE), "VSS": (layers.METAL4[0], layers.LABEL_DATATYPE)}
