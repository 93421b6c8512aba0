# CMOS part and adiabatic_driver drawn from the golden schematics

from pathlib import Path

import gdstk
import pytest

from adiabatic import bank_layout, cmos_layout, driver_layout, spice_reader, stage_layout
from adiabatic.spice_reader import SpiceError
from sg13layout import layers
from sg13layout.pcells import PCellLibrary

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CMOS_SOURCES = [ROOT / "cells" / "cmos_gates.spice", ROOT / "cells" / "cmos_control.spice"]
STAGES = ["stage1", "stage2", "stage3"]
TOPS = ["adiabatic_driver", "load_bank", "driver_bit"]
RAIL_PAIRS = [("Q", "QB"), ("R", "RB"), ("OT1", "OF1"), ("OT2", "OF2"), ("OUT", "OUTB")]


@pytest.fixture(scope="module")
def schematics():
    paths = CMOS_SOURCES + [ROOT / "cells" / f"{name}.spice" for name in STAGES + TOPS]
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
    bank_layout.request_load_bank(schematics["load_bank"], library)
    library.build()
    return library


@pytest.fixture(scope="module")
def drawn(schematics, cmos, pcells):
    made = {name: stage_layout.draw_stage(schematics[name], pcells) for name in STAGES}
    made["cmos_control"] = cmos_layout.draw_cmos(cmos, pcells)
    return made


@pytest.fixture(scope="module")
def driver(schematics, drawn):
    return driver_layout.draw_adiabatic_driver(schematics["adiabatic_driver"], drawn)


@pytest.fixture(scope="module")
def bank(schematics, pcells):
    return bank_layout.draw_load_bank(schematics["load_bank"], pcells)


@pytest.fixture(scope="module")
def bit(schematics, driver, bank):
    return driver_layout.draw_driver_bit(schematics["driver_bit"], driver, bank)


def flat_polygons(made, layer):
    return [p for p in made.cell.get_polygons(layer=layer[0], datatype=layer[1])]


def own_boxes(made, layer):
    """Bounding boxes of the shapes that the cell itself holds on a layer, its references left out."""
    return [tuple(tuple(round(value, 4) for value in corner) for corner in polygon.bounding_box())
            for polygon in made.cell.polygons if (polygon.layer, polygon.datatype) == layer]


def overlap(first, second):
    """The common area of two boxes, or None where they only touch or stay apart."""
    (ax0, ay0), (ax1, ay1) = first
    (bx0, by0), (bx1, by1) = second
    x0, y0, x1, y1 = max(ax0, bx0), max(ay0, by0), min(ax1, bx1), min(ay1, by1)
    return ((x0, y0), (x1, y1)) if x1 - x0 > 1e-6 and y1 - y0 > 1e-6 else None


def within(inner, outer):
    (ax0, ay0), (ax1, ay1) = inner
    (bx0, by0), (bx1, by1) = outer
    return ax0 >= bx0 - 1e-6 and ay0 >= by0 - 1e-6 and ax1 <= bx1 + 1e-6 and ay1 <= by1 + 1e-6


def mirror_box(area, axis):
    (x0, y0), (x1, y1) = area
    return ((round(2 * axis - x1, 3), round(y0, 3)), (round(2 * axis - x0, 3), round(y1, 3)))


def risers_by_net(driver, schematics, drawn):
    """The Metal4 risers of the driver by net, each one that starts on the bottom edge of a port of a placed cell."""
    devices = {drawn[device.model].name: device for device in schematics["adiabatic_driver"].devices}
    risers = {}
    for reference in driver.cell.references:
        device = devices[reference.cell.name]
        child = drawn[device.model]
        dx, dy = reference.origin
        for port, net in zip(child.netlist.ports, device.nets):
            (px0, py0), (px1, _) = child.port(port).box
            for riser in own_boxes(driver, layers.METAL4):
                (rx0, ry0), (rx1, _) = riser
                if abs(ry0 - (py0 + dy)) < 1e-6 and rx0 >= px0 + dx - 1e-6 and rx1 <= px1 + dx + 1e-6:
                    risers.setdefault(net, []).append(riser)
    return risers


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


@pytest.mark.parametrize("pair", [("Q", "QB"), ("QB", "Q")], ids=["Q first", "QB first"])
def test_rows_give_a_pair_neighbouring_rows_with_clear_rows_beside(pair):
    print(f"packing the pair {pair[0]} and {pair[1]} under three nets that cross its span")
    spans = {"Q": (2, 6), "QB": (2, 6), "A": (0, 3), "B": (4, 5), "C": (5.4, 8)}
    assigned = cmos_layout.assign_rows(spans, (pair,))
    print(assigned)

    # Check that the first net of the pair takes the lower of two neighbouring rows
    first, second = assigned[pair[0]], assigned[pair[1]]
    assert second == first + 1
    assert (first, second) == (1, 2)

    # Check that the row under and the row over the pair hold nothing that crosses its span
    for net in ("A", "B", "C"):
        assert assigned[net] not in (first - 1, first, second, second + 1), net
    assert {assigned[net] for net in ("A", "B", "C")} == {4, 5}


def test_rows_give_two_pairs_over_one_span_their_own_clear_rows():
    print("packing two pairs over one span, and a pair beside them")
    spans = {"Q": (0, 4), "QB": (0, 4), "R": (1, 3), "RB": (1, 3), "OT": (10, 12), "OF": (10, 12)}
    assigned = cmos_layout.assign_rows(spans, (("Q", "QB"), ("R", "RB"), ("OT", "OF")))
    print(assigned)
    assert assigned == {"Q": 1, "QB": 2, "R": 5, "RB": 6, "OT": 1, "OF": 2}


@pytest.mark.parametrize("present", ["Q", "QB"])
def test_rows_refuse_a_pair_with_one_net(present):
    print(f"packing a pair of which only {present} is among the nets")
    with pytest.raises(ValueError, match=f"has only {present}"):
        cmos_layout.assign_rows({present: (0, 4), "A": (5, 6)}, (("Q", "QB"),))


def test_rows_pass_over_an_absent_pair():
    assert cmos_layout.assign_rows({"A": (0, 1)}, (("Q", "QB"),)) == {"A": 0}


@pytest.mark.parametrize("longer", ["Q", "QB"])
def test_rows_refuse_a_pair_of_unequal_spans(longer):
    print(f"packing a pair whose {longer} reaches one grid step further")
    spans = {"Q": (0, 4), "QB": (0, 4)}
    spans[longer] = (0, 4.005)
    with pytest.raises(ValueError, match="must share one span"):
        cmos_layout.assign_rows(spans, (("Q", "QB"),))


@pytest.mark.parametrize(
    "span, row",
    [
        ((4 + cmos_layout.SEGMENT_GAP, 6), 0),
        ((4 + cmos_layout.SEGMENT_GAP - 0.01, 6), 4),
        ((-2, -cmos_layout.SEGMENT_GAP), 0),
        ((-2, -cmos_layout.SEGMENT_GAP + 0.01), 4),
    ],
    ids=["right, one gap clear", "right, just short", "left, one gap clear", "left, just short"],
)
def test_rows_pack_a_net_beside_a_pair_as_usual(span, row):
    print(f"packing a net on {span} beside a pair on (0, 4)")
    assigned = cmos_layout.assign_rows({"Q": (0, 4), "QB": (0, 4), "A": span}, (("Q", "QB"),))
    assert assigned == {"Q": 1, "QB": 2, "A": row}


@pytest.mark.parametrize("order", ["schematic", "reversed"])
def test_landings_put_the_pairs_at_the_ends(order):
    print(f"landing the ports of cmos_control in {order} order")
    ports = ["D", "CLK", "Q", "QB", "R", "RB", "VDD", "VSS"]
    if order == "reversed":
        ports.reverse()
    pins = {"D": [3.0, 5.0], "CLK": [9.0, 11.0], "Q": [1.0, 4.0], "QB": [2.0], "R": [12.0], "RB": [17.0, 18.0], "VDD": [6.0], "VSS": [7.0]}
    landing = cmos_layout.choose_landings(ports, pins, 0.0, 20.0)
    print(landing)
    pitch = cmos_layout.LANDING_PITCH

    # Check Q and QB from the left end and VDD, R, RB and VSS up to the right end, one pitch apart
    assert landing["Q"] == 0.0 and landing["QB"] == pytest.approx(pitch)
    right = sorted(("VDD", "R", "RB", "VSS"), key=landing.get)
    assert right == ["VDD", "R", "RB", "VSS"]
    assert [landing[net] for net in right] == pytest.approx([20.0 - 3 * pitch, 20.0 - 2 * pitch, 20.0 - pitch, 20.0])

    # Check that the other ports land on the middle of their own lines
    assert landing["D"] == 4.0 and landing["CLK"] == 10.0


def test_landings_move_other_ports_clear_of_the_ends():
    print("landing D on a line over QB, and CLK one pitch short of VDD")
    ports = ["D", "CLK", "Q", "QB", "R", "RB", "VDD", "VSS"]
    pins = {"D": [0.0, 1.2], "CLK": [16.0, 17.6]}
    landing = cmos_layout.choose_landings(ports, pins, 0.0, 20.0)
    print(landing)
    places = sorted(landing.values())
    assert min(later - earlier for earlier, later in zip(places, places[1:])) >= cmos_layout.LANDING_PITCH - 1e-6
    assert landing["D"] == pytest.approx(1.8) and landing["CLK"] == pytest.approx(16.8)
    assert landing["Q"] == 0.0 and landing["VSS"] == 20.0


def test_cmos_part_lands_its_pairs_at_the_ends(drawn):
    print("checking the drawn landings of Q, QB, VDD, R, RB and VSS")
    landing = drawn["cmos_control"].landing
    pitch = cmos_layout.LANDING_PITCH
    ordered = sorted(landing, key=landing.get)
    assert ordered[:2] == ["Q", "QB"] and ordered[-4:] == ["VDD", "R", "RB", "VSS"]
    for left, right in zip(ordered[-4:], ordered[-3:]):
        assert landing[right] - landing[left] == pytest.approx(pitch)
    assert landing["QB"] - landing["Q"] == pytest.approx(pitch)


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


# Shields and pairs in adiabatic_driver
def shields_of(driver):
    """The Metal3 shields: every box of the shield height that spans the whole band of local tracks."""
    under_rails = min(y0 for (_, y0), _ in driver.rails.values())
    band = [area for area in own_boxes(driver, layers.METAL3) if area[1][1] < under_rails and area[1][0] - area[0][0] > 2.0]
    left = min(x0 for (x0, _), _ in band)
    right = max(x1 for _, (x1, _) in band)
    return sorted(
        (area for area in band
         if abs(area[1][1] - area[0][1] - driver_layout.SHIELD_TRACK) < 1e-6 and abs(area[0][0] - left) < 1e-6 and abs(area[1][0] - right) < 1e-6),
        key=lambda area: area[0][1],
    ), band


def test_every_row_of_tracks_lies_between_two_shields(driver):
    shields, band = shields_of(driver)
    tracks = [area for area in band if area not in shields]
    rows = sorted({area[0][1] for area in tracks})
    print(f"{len(shields)} shields at {[area[0][1] for area in shields]}, tracks starting at {rows}")
    assert len(shields) >= 2
    for track in tracks:
        below = [shield for shield in shields if shield[1][1] <= track[0][1] + 1e-6]
        above = [shield for shield in shields if shield[0][1] >= track[1][1] - 1e-6]
        assert below and above, track
    for lower, upper in zip(shields, shields[1:]):
        assert any(lower[1][1] < area[0][1] and area[1][1] < upper[0][1] for area in tracks), f"no track between {lower} and {upper}"


def test_every_shield_is_tied_to_vss_and_to_nothing_else(schematics, drawn, driver):
    shields, _ = shields_of(driver)
    risers = risers_by_net(driver, schematics, drawn)
    cuts = own_boxes(driver, layers.VIA3)
    print(f"{len(shields)} shields, VSS risers at {[area[0][0] for area in risers['VSS']]}")
    assert risers["VSS"]
    for shield in shields:
        tied = [cut for cut in cuts if within(cut, shield)]
        print(f"shield at {shield[0][1]}: {len(tied)} Via3 cuts")
        assert tied, f"shield at {shield[0][1]} carries no Via3"

        # Check that each cut on a shield sits on a VSS riser, and that every VSS riser carries one
        for cut in tied:
            assert any(within(cut, riser) for riser in risers["VSS"]), f"Via3 at {cut} ties the shield to another net"
        for riser in risers["VSS"]:
            assert any(within(cut, riser) for cut in tied), f"VSS riser at {riser[0][0]} passes the shield at {shield[0][1]} untied"


def test_both_risers_of_each_pair_end_at_one_height(schematics, drawn, driver):
    risers = risers_by_net(driver, schematics, drawn)
    tracks = own_boxes(driver, layers.METAL3)
    for first, second in RAIL_PAIRS:
        tops = {net: sorted({area[1][1] for area in risers.get(net, [])}) for net in (first, second)}
        print(f"{first}/{second}: risers end at {tops}")
        assert tops[first] and tops[second], f"no risers found for {first}/{second}"
        assert tops[first] == tops[second] and len(tops[first]) == 1

        # Check that the height is the top of a track that each riser crosses
        height = tops[first][0]
        for riser in risers[first] + risers[second]:
            assert any(abs(track[1][1] - height) < 1e-6 and overlap(track, riser) for track in tracks)


def test_both_exits_end_at_one_height(schematics, drawn, driver):
    risers = risers_by_net(driver, schematics, drawn)
    tops = {}
    for net in driver_layout.EXITS:
        (px0, py0), (px1, _) = driver.port(net).box
        drops = [area for area in own_boxes(driver, layers.METAL4) if abs(area[0][1] - py0) < 1e-6 and area[0][0] >= px0 - 1e-6 and area[1][0] <= px1 + 1e-6]
        assert len(drops) == 1, net
        tops[net] = drops[0][1][1]
    print(f"exits end at {tops}, the risers of OUT at {sorted({area[1][1] for area in risers['OUT']})}")
    assert tops["OUT"] == tops["OUTB"]
    assert {area[1][1] for area in risers["OUT"] + risers["OUTB"]} == {tops["OUT"]}


# Banks and straps in driver_bit
def test_banks_hang_as_mirror_images_about_the_exits(driver, bank, bit):
    axis = sum(driver.port(net).center[0] for net in driver_layout.EXITS) / 2
    references = sorted((ref for ref in bit.cell.references if ref.cell.name == bank.name), key=lambda ref: ref.origin[0])
    assert len(references) == 2
    boxes = [tuple(tuple(round(value, 3) for value in corner) for corner in ref.bounding_box()) for ref in references]
    print(f"axis at {axis}, banks at {boxes}")
    assert mirror_box(boxes[0], axis) == boxes[1]

    # Check that the pads mirror, so that the bank is reflected and not only moved
    pads = []
    for ref in references:
        labels = {label.text: tuple(round(value, 3) for value in label.origin) for label in ref.get_labels(depth=0)}
        pads.append(labels)
    print(f"pads of the left bank {pads[0]}, of the right bank {pads[1]}")
    for port in ("RAIL", "VSS"):
        (x_left, y_left), (x_right, y_right) = pads[0][port], pads[1][port]
        assert x_right == pytest.approx(2 * axis - x_left, abs=1e-3) and y_right == pytest.approx(y_left, abs=1e-3)
    assert (pads[0]["RAIL"][0] - pads[0]["VSS"][0]) * (pads[1]["RAIL"][0] - pads[1]["VSS"][0]) < 0

    # Check every Metal4 and Metal5 shape of the two banks and the output straps
    for layer in (layers.METAL4, layers.METAL5):
        left, right = (sorted(tuple(tuple(round(value, 3) for value in corner) for corner in polygon.bounding_box())
                              for polygon in ref.get_polygons(layer=layer[0], datatype=layer[1])) for ref in references)
        assert left and sorted(mirror_box(area, axis) for area in left) == right
    straps = own_boxes(bit, layers.METAL4)
    assert straps
    assert sorted(mirror_box(area, axis) for area in straps) == sorted(tuple(tuple(round(value, 3) for value in corner) for corner in area) for area in straps)


def test_vss_straps_keep_off_the_driver_except_over_the_rail(driver, bit):
    (dx0, dy0), (dx1, dy1) = driver.bounding_box()
    outline = ((dx0, dy0), (dx1, dy1))
    rail = driver.rails["VSS"]
    straps = own_boxes(bit, layers.METAL5)
    print(f"{len(straps)} Metal5 boxes, driver {outline}, VSS rail {rail}")

    # Check the test itself on a box one grid step past the rail's lower edge
    (rx0, ry0), (rx1, _) = rail
    assert not within(overlap(((rx0, ry0 - 0.005), (rx0 + 3, ry0 + 1)), outline), rail)

    over = [overlap(area, outline) for area in straps]
    assert any(over)
    for area, common in zip(straps, over):
        if common:
            assert within(common, rail), f"Metal5 {area} passes over the driver off the VSS rail"

    # Check that the straps land on both ends of the rail
    cuts = [cut for cut in own_boxes(bit, layers.VIA4) if within(cut, rail)]
    assert any(cut[1][0] <= rx0 + driver_layout.GROUND_LANDING for cut in cuts)
    assert any(cut[0][0] >= rx1 - driver_layout.GROUND_LANDING for cut in cuts)
