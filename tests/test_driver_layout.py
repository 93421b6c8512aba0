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
    assert len(cmos.devices) == 76
    assert sum(device.model == "sg13_lv_nmos" for device in cmos.devices) == 38
    by_name = {device.name: device for device in cmos.devices}
    assert by_name["XCLKB_XN"].nets == ["CLKB", "CLK", "VSS", "VSS"]
    assert by_name["XINPUT_XMASTER_IN_XN"].nets == ["D", "CLKB", "XINPUT_M", "VSS"]
    assert by_name["XINPUT_XMASTER_IN_XP"].nets == ["D", "CLKD", "XINPUT_M", "VDD"]

    # Check the slave nodes, named by the ports S of the flip-flops, and the copy of Q that feeds the register
    assert by_name["XINPUT_XQ_XN"].nets == ["Q", "QS", "VSS", "VSS"]
    assert by_name["XINPUT_XSLAVE_XP"].nets == ["XINPUT_SB", "QS", "VDD", "VDD"]
    assert by_name["XCOPY_XN"].nets == ["QR", "QS", "VSS", "VSS"]
    assert by_name["XCOPY_XP"].nets == ["QR", "QS", "VDD", "VDD"]
    assert by_name["XREGISTER_XMASTER_IN_XN"].nets == ["QR", "CLKD", "XREGISTER_M", "VSS"]
    assert by_name["XREGISTER_XQ_XN"].nets == ["RQ", "RS", "VSS", "VSS"]
    nets = {net for device in cmos.devices for net in device.nets}
    assert not {"XINPUT_S", "XREGISTER_S", "XREGISTER_Q"} & nets

    # Check that Q and QB reach only the drains of their own buffers
    for net, buffer in (("Q", "XINPUT_XQ"), ("QB", "XINPUT_XQB")):
        on_net = sorted(device.name for device in cmos.devices if net in device.nets)
        assert on_net == [f"{buffer}_XN", f"{buffer}_XP"]
        assert all(by_name[name].nets.index(net) == 0 for name in on_net)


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


def test_cmos_ports_land_toward_their_stages(drawn):
    print("checking the landing of each port")
    made = drawn["cmos_control"]
    landed = {}
    for port in made.ports:
        (x0, _), (x1, _) = port.box
        x = made.landing[port.name]
        assert x0 < x < x1
        assert port.metal == "Metal3"
        landed[port.name] = x
    assert len(set(landed.values())) == len(landed)
    for left in cmos_layout.LEFT_LANDINGS:
        for right in cmos_layout.RIGHT_LANDINGS:
            assert landed[left] < landed[right]
    assert max(landed[name] for name in cmos_layout.LEFT_LANDINGS) < min(landed["D"], landed["CLK"])
    assert min(landed[name] for name in ("R", "RB")) > max(landed["D"], landed["CLK"])


def test_cmos_gates_stand_on_one_line(drawn):
    print("checking that each gate's nMOS sits under its pMOS on one gate line")
    made = drawn["cmos_control"]
    assert [column.group for column in made.columns][:2] == cmos_layout.PLACEMENT[:2]
    for column in made.columns:
        assert column.nmos.gates == column.pmos.gates, column.group
        n_ref = [ref for ref in made.cell.references if abs(ref.origin[1] - (made.row.nmos_bottom + column.nmos.origin[1])) < 1e-6]
        assert n_ref
    xs = [column.x for column in made.columns]
    assert xs == sorted(xs) and len(set(xs)) == len(xs)


def test_cmos_row_keeps_its_wiring_in_the_gap(drawn):
    print("checking that tracks run on Metal2 in the gap and only port pads use Metal3")
    made = drawn["cmos_control"]
    row = made.row
    for polygon in flat_polygons(made, layers.METAL2):
        (_, y0), (_, y1) = polygon.bounding_box()
        in_gap = y0 >= row.nmos_top and y1 <= row.pmos_bottom
        on_rail = y1 <= cmos_layout.RAIL + 0.1 or y0 >= row.vdd_rail[0] - 0.1
        assert in_gap or on_rail
    pads = flat_polygons(made, layers.METAL3)
    assert len(pads) == len(made.ports)
    assert not flat_polygons(made, layers.METAL4)


def test_cmos_pads_move_outside_taken_places():
    print("placing gate contacts beside lines that take the inner places")
    side = cmos_layout.Side
    nmos = side("XN", None, {"G": "EN", "S": "Y", "D": "A"}, ["A", "Y"], "n", offsets=[-0.255, 0.255], gates=[0.0])
    pmos = side("XP", None, {"G": "ENB", "S": "Y", "D": "A"}, ["A", "Y"], "p", offsets=[-0.255, 0.255], gates=[0.0])
    column = cmos_layout.Column("XT", nmos, pmos, lines=[(-0.255, "A", "full"), (0.255, "Y", "full")])
    cmos_layout.place_pads(column)
    assert column.pads == [(-0.665, "lower", "EN"), (0.665, "upper", "ENB")]

    # Joined gates take the free inner place first, on either side
    nmos = side("XN", None, {"G": "A", "S": "VSS", "D": "Y"}, ["VSS", "Y"], "n", offsets=[-0.255, 0.255], gates=[0.0])
    pmos = side("XP", None, {"G": "A", "S": "VDD", "D": "Y"}, ["VDD", "Y"], "p", offsets=[-0.255, 0.255], gates=[0.0])
    for taken, expected in ((0.255, -0.255), (-0.255, 0.255)):
        column = cmos_layout.Column("XI", nmos, pmos, lines=[(taken, "Y", "full")])
        cmos_layout.place_pads(column)
        assert column.pads == [(expected, "lower", "A")]


def test_cmos_lines_refuse_a_crowded_column():
    print("planning lines of two nets on strips too close together")
    side = cmos_layout.Side
    nmos = side("XN", None, {"G": "G", "S": "B", "D": "A"}, ["A", "B"], "n", offsets=[-0.2, 0.2], gates=[0.0])
    pmos = side("XP", None, {"G": "G", "S": "B", "D": "A"}, ["A", "B"], "p", offsets=[-0.2, 0.2], gates=[0.0])
    column = cmos_layout.Column("XC", nmos, pmos)
    with pytest.raises(ValueError, match="apart"):
        cmos_layout.plan_lines([column], {"A": True, "B": True})
    roomy = cmos_layout.Column("XC", side("XN", None, nmos.terminals, ["A", "B"], "n", offsets=[-0.21, 0.21], gates=[0.0]),
                               side("XP", None, pmos.terminals, ["A", "B"], "p", offsets=[-0.21, 0.21], gates=[0.0]))
    cmos_layout.plan_lines([roomy], {"A": True, "B": True})
    assert sorted(line[0] for line in roomy.lines) == [-0.21, 0.21]


def test_cmos_placement_refuses_an_unplaced_gate(cmos, pcells):
    print("drawing the CMOS part with one gate the placement does not list")
    extra = spice_reader.Netlist(cmos.name, list(cmos.ports), list(cmos.devices))
    extra.devices = extra.devices + [spice_reader.Device("XSPARE_XN", "sg13_lv_nmos", ["VSS", "VSS", "VSS", "VSS"], {"w": "0.7u", "l": "0.13u", "ng": "1"})]
    with pytest.raises(ValueError, match="placement"):
        cmos_layout.draw_cmos(extra, pcells)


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
