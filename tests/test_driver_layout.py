# CMOS part and adiabatic_driver drawn from the golden schematics

from pathlib import Path

import gdstk
import pytest

from adiabatic import cmos_layout, driver_layout, spice_reader, stage_layout
from adiabatic.spice_reader import SpiceError
from sg13layout import layers
from sg13layout.pcells import PCellLibrary

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CMOS_SOURCES = [ROOT / "cells" / "cmos_gates.spice", ROOT / "cells" / "cmos_control.spice"]
STAGES = ["stage1", "stage2", "stage3"]


@pytest.fixture(scope="module")
def schematics():
    paths = CMOS_SOURCES + [ROOT / "cells" / f"{name}.spice" for name in STAGES] + [ROOT / "cells" / "adiabatic_driver.spice"]
    return spice_reader.read(*paths)


@pytest.fixture(scope="module")
def cmos(schematics):
    return spice_reader.flatten(schematics, "cmos_control")


@pytest.fixture(scope="module")
def pcells(tmp_path_factory, schematics, cmos):
    library = PCellLibrary(tmp_path_factory.mktemp("pcells"))
    for netlist in [cmos] + [schematics[name] for name in STAGES]:
        for mos, _ in stage_layout.devices_of(netlist).values():
            mos.request(library)
    library.build()
    return library


@pytest.fixture(scope="module")
def drawn(schematics, cmos, pcells):
    made = {name: stage_layout.draw_stage(schematics[name], pcells) for name in STAGES}
    made["cmos_control"] = cmos_layout.draw_cmos(cmos, pcells)
    return made


def flat_polygons(made, layer):
    return [p for p in made.cell.get_polygons(layer=layer[0], datatype=layer[1])]


def test_flatten_keeps_ports_and_prefixes_the_rest(cmos):
    print("flattening cmos_control")
    assert len(cmos.devices) == 74
    assert sum(device.model == "sg13_lv_nmos" for device in cmos.devices) == 37
    by_name = {device.name: device for device in cmos.devices}
    assert by_name["XCLKB_XN"].nets == ["CLKB", "CLK", "VSS", "VSS"]
    assert by_name["XINPUT_XMASTER_IN_XN"].nets == ["D", "CLKB", "XINPUT_M", "VSS"]
    assert by_name["XINPUT_XMASTER_IN_XP"].nets == ["D", "CLKD", "XINPUT_M", "VDD"]


def test_flatten_refuses_a_loop_and_passed_parameters(tmp_path):
    print("flattening a looped and a parametrised hierarchy")
    loop = tmp_path / "loop.spice"
    loop.write_text(".subckt inner A B\nXN A B B B sg13_lv_nmos w=1u l=0.13u ng=1\n.ends\n.subckt outer A B\nX1 A B inner\n.ends\n")
    netlists = spice_reader.read(loop)
    netlists["inner"].devices.append(spice_reader.Device("XSELF", "outer", ["A", "B"], {}))
    with pytest.raises(SpiceError, match="instances itself"):
        spice_reader.flatten(netlists, "outer")
    passed = tmp_path / "passed.spice"
    passed.write_text(".subckt inner A B\nXN A B B B sg13_lv_nmos w=1u l=0.13u ng=1\n.ends\n.subckt outer A B\nX1 A B inner w=2u\n.ends\n")
    with pytest.raises(SpiceError, match="passes parameters"):
        spice_reader.flatten(spice_reader.read(passed), "outer")
    with pytest.raises(SpiceError, match="no subcircuit"):
        spice_reader.flatten(spice_reader.read(passed), "missing")


def test_rows_pack_segments_left_edge_first():
    print("packing track segments")
    gap = cmos_layout.SEGMENT_GAP
    assert cmos_layout.assign_rows({"A": (0, 1), "B": (1 + gap, 2)}) == {"A": 0, "B": 0}
    assert cmos_layout.assign_rows({"B": (1 + gap, 2), "A": (0, 1)}) == {"A": 0, "B": 0}
    just_short = cmos_layout.assign_rows({"A": (0, 1), "B": (1 + gap - 0.01, 2)})
    assert just_short == {"A": 0, "B": 1}
    assert cmos_layout.assign_rows({"A": (0, 5), "B": (1, 2), "C": (3, 4)}) == {"A": 0, "B": 1, "C": 1}


def test_cmos_part_places_every_device_once(cmos, drawn):
    print("counting the CMOS part's device references")
    made = drawn["cmos_control"]
    references = [ref for ref in made.cell.references]
    assert len(references) == len(cmos.devices)
    names = sorted(port.name for port in made.ports)
    assert names == sorted(cmos.ports)


def test_cmos_ports_reach_their_landing_columns(drawn):
    print("checking the landing column of each port")
    made = drawn["cmos_control"]
    actives = [p.bounding_box() for p in flat_polygons(made, layers.ACTIV)]
    left, right = min(b[0][0] for b in actives), max(b[1][0] for b in actives)
    landed = []
    for port in made.ports:
        (x0, _), (x1, _) = port.box
        x = made.landing[port.name]
        assert x0 < x < x1
        if port.name in cmos_layout.LEFT_LANDINGS:
            assert x < left
        else:
            assert x > right
        landed.append(x)
    assert len(set(landed)) == len(landed)


def test_nmos_and_pmos_columns_stay_on_their_own_metals(drawn):
    print("checking that no Metal4 reaches the nMOS row and no Metal2 the pMOS row")
    made = drawn["cmos_control"]
    wells = [p.bounding_box() for p in flat_polygons(made, layers.NWELL)]
    well_bottom = min(b[0][1] for b in wells)
    nmos_top = max(b[1][1] for b in (p.bounding_box() for p in flat_polygons(made, layers.ACTIV)) if b[1][1] < well_bottom)
    for polygon in flat_polygons(made, layers.METAL4):
        assert polygon.bounding_box()[0][1] > nmos_top
    for polygon in flat_polygons(made, layers.METAL2):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        if y0 > well_bottom:
            # Metal2 in the pMOS row belongs to a via stack, never a column
            assert y1 - y0 < 3.0


def test_adiabatic_driver_labels_every_port(schematics, drawn):
    print("assembling adiabatic_driver")
    made = driver_layout.draw_adiabatic_driver(schematics["adiabatic_driver"], drawn)
    ports = {port.name: port for port in made.ports}
    assert sorted(ports) == sorted(schematics["adiabatic_driver"].ports)
    assert ports["OUT"].metal == "Metal4" and ports["OUTB"].metal == "Metal4"
    (x0, y0), (x1, y1) = made.bounding_box()
    for net in driver_layout.RAILS:
        (rx0, _), (rx1, _) = made.rails[net]
        assert rx0 <= x0 + 1e-6 and rx1 >= x1 - 1e-6, f"{net} does not span the full width"
    assert ports["OUT"].box[0][1] <= y0 + 1e-6


def test_adiabatic_driver_refuses_an_undrawn_cell(schematics, drawn):
    print("assembling adiabatic_driver without stage 2")
    partial = {name: made for name, made in drawn.items() if name != "stage2"}
    with pytest.raises(ValueError, match="stage2"):
        driver_layout.draw_adiabatic_driver(schematics["adiabatic_driver"], partial)


def test_riser_places_refuse_a_crowded_track():
    print("spreading risers on a short track")
    places = driver_layout.riser_places(((0, 0), (10, 1)), 3, 0.8)
    assert places == sorted(places) and len(set(places)) == 3
    with pytest.raises(ValueError, match="do not fit"):
        driver_layout.riser_places(((0, 0), (3, 1)), 3, 0.8)
