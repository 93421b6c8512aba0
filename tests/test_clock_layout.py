# Power clock drawn from its golden schematic

from pathlib import Path

import gdstk
import pytest

from adiabatic import clock_layout, spice_reader
from adiabatic.clock_layout import Group, Resistor, Strip
from sg13layout import layers
from sg13layout.cell import Device, Netlist
from sg13layout.pcells import PCellLibrary

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "cells" / f"{name}.spice" for name in clock_layout.SOURCES]
TANKS = [1, 2, 3, 4]
WELL_SPACE = 1.8   # NW.b1, between wells of different nets


@pytest.fixture(scope="module")
def clock():
    return spice_reader.flatten(spice_reader.read(*SOURCES), clock_layout.TOP)


@pytest.fixture(scope="module")
def pcells(tmp_path_factory, clock):
    library = PCellLibrary(tmp_path_factory.mktemp("pcells"))
    clock_layout.request(clock, library)
    library.build()
    return library


@pytest.fixture(scope="module")
def made(clock, pcells):
    return clock_layout.draw_power_clock(clock, pcells)


def center(area):
    (x0, y0), (x1, y1) = area
    return ((x0 + x1) / 2, (y0 + y1) / 2)


def test_every_device_is_drawn_once(clock, made):
    print(f"counting the {len(clock.devices)} devices of power_clock")
    names = [device.name for device in clock.devices]
    assert sorted(made.placed) == sorted(names)
    references = [reference.cell.name for reference in made.cell.references]
    parts = clock_layout.parts_of(clock)
    for kind in ("nmos", "pmos", "res", "cap", "npn"):
        wanted = sorted(parts[name].variant if kind != "npn" else f"{clock_layout.TOP}_npn"
                        for name in names if clock_layout.kind_of(parts[name]) == kind)
        drawn = sorted(name for name in references if name in set(wanted))
        print(f"  {kind}: {len(wanted)} in the schematic, {len(drawn)} drawn")
        assert drawn == wanted
    assert len(references) == len(names)


def test_ports_are_labelled_on_their_bus_tracks(made):
    print("reading the top cell's labels")
    labels = {label.text: label for label in made.cell.labels}
    assert sorted(labels) == sorted(clock_layout.PORTS)
    for port in made.ports:
        label = labels[port.name]
        assert port.metal == "Metal3"
        assert (label.layer, label.texttype) == (layers.METAL3[0], layers.LABEL_DATATYPE)
        assert port.box == made.bus[port.name]
        (x0, y0), (x1, y1) = port.box
        assert x0 < label.origin[0] < x1 and y0 < label.origin[1] < y1


def test_phi3_runs_wider_than_the_light_phases(made):
    print("comparing the bus tracks of the four phases")
    heights = {net: made.bus[net][1][1] - made.bus[net][0][1] for net in ("PHI1", "PHI2", "PHI3", "PHI4")}
    print(f"  {heights}")
    assert heights["PHI3"] >= 2 * max(heights[net] for net in ("PHI1", "PHI2", "PHI4"))


def wells(made):
    polygons = made.cell.get_polygons(layer=layers.NWELL[0], datatype=layers.NWELL[1])
    return gdstk.boolean(polygons, [], "or")


def test_each_hara_device_has_a_well_of_its_own(clock, made):
    regions = wells(made)
    pmos = [device.name for device in clock.devices if device.model == "sg13_lv_pmos"]
    for tank in TANKS:
        hara = f"XT{tank}_XMH"
        own = [region for region in regions if region.contain(center(made.placed[hara]))]
        assert len(own) == 1, f"{hara} lies in {len(own)} wells"
        others = [name for name in pmos if name != hara and own[0].contain(center(made.placed[name]))]
        print(f"checking the well of {hara}: other pMOS in it {others}")
        assert not others
        grown = gdstk.offset(own[0], WELL_SPACE / 2 - 1e-3)
        for region in regions:
            if region is not own[0]:
                assert not gdstk.boolean(grown, gdstk.offset(region, WELL_SPACE / 2 - 1e-3), "and"), f"{hara}'s well nears another"


def test_capacitors_sit_over_their_own_tank(clock, made):
    print("checking that each capacitor covers devices of its own tank only")
    devices = {device.name: device for device in clock.devices}

    def overlaps(first, second):
        (ax0, ay0), (ax1, ay1) = first
        (bx0, by0), (bx1, by1) = second
        return min(ax1, bx1) > max(ax0, bx0) and min(ay1, by1) > max(ay0, by0)

    for name, device in devices.items():
        if device.model != "cap_cmim":
            continue
        tank = name.split("_")[0]
        under = [other for other in made.placed if devices[other].model != "cap_cmim" and overlaps(made.placed[name], made.placed[other])]
        strangers = [other for other in under if other.split("_")[0] not in (tank, tank.replace("XT", "XW"))]
        assert not strangers, f"{name} covers {strangers}"


# Bent resistors
@pytest.mark.parametrize("length, bends", [(4.0, 0), (60.0, 0), (60.005, 1), (120.0, 1), (120.005, 2), (521.0, 8)])
def test_resistors_bend_past_each_segment_length(length, bends):
    resistor = Resistor("rppd", 0.5, length)
    print(f"{length} um gives {resistor.bends} bends")
    assert resistor.bends == bends


@pytest.mark.parametrize("model, length", [("rppd", 521.0), ("rppd", 71.0), ("rhigh", 200.0), ("rppd", 60.005)])
def test_bent_resistors_keep_their_length_in_lvs_and_model(model, length):
    resistor = Resistor(model, 0.5, length)
    params = resistor.params()
    segment, bends = float(params["l"].rstrip("u")), int(params["b"])
    lvs = (bends + 1) * segment + bends * (2 * 0.5 + 0.18)
    model_length = (bends + 1) * segment + bends * (2 * (0.5 + 0.006) / 1.85 + 0.18)
    print(f"{model} {length} um: {bends} bends of {segment} um, {lvs:.3f} um in LVS and {model_length:.3f} um in the model")
    assert abs(lvs / length - 1) < 0.005
    assert abs(model_length / length - 1) < 0.005


def test_straight_resistors_keep_the_schematic_length():
    params = Resistor("rhigh", 0.5, 20.0).params()
    print(f"rhigh 20 um drawn as {params}")
    assert params["b"] == "0" and params["l"] == "20u"


# Tracks and spines
@pytest.mark.parametrize("gap, rows", [(0.5, 1), (0.495, 2)])
def test_tracks_share_a_row_only_past_the_segment_gap(gap, rows):
    for order in ((("A", (0.0, 5.0)), ("B", (5.0 + gap, 8.0))), (("B", (5.0 + gap, 8.0)), ("A", (0.0, 5.0)))):
        spans = dict(order)
        packed = clock_layout.pack(spans, {"A": 0.3, "B": 0.3})
        print(f"gap {gap} um, spans in the order {list(spans)}: rows {packed}")
        assert len(packed) == rows


def test_tracks_of_two_widths_take_rows_of_their_own():
    packed = clock_layout.pack({"PHI3": (0.0, 2.0), "A": (10.0, 12.0)}, {"PHI3": 2.0, "A": 0.3})
    print(f"rows {packed}")
    assert packed == [(2.0, ["PHI3"]), (0.3, ["A"])]


@pytest.mark.parametrize("order", [0, 1])
def test_a_spine_goes_to_the_nearest_free_place(order):
    taken = [("A", [(0.0, 1.0)]), ("B", [(3.0, 4.0)])]
    spines = dict(taken if order == 0 else taken[::-1])
    found = clock_layout.free_spine(spines, 2.0, 0.6, 0.0)
    print(f"spines {spines} leave {found} for a 0.6 um spine near 2.0")
    assert found == (1.7, 2.3)
    assert clock_layout.free_spine(spines, 1.0, 0.6, 0.0) == (1.5, 2.1)


@pytest.mark.parametrize("order", [0, 1])
def test_a_plate_tabs_onto_the_nearest_spine_on_its_left(order):
    cell = gdstk.Cell("tabs")
    spines = [(2.0, 2.6), (5.0, 5.6)]
    if order:
        spines.reverse()
    tabs = clock_layout.tab_plates(cell, 40.0, (10.0, 0.0), ("P", spines), ("M", spines + [(12.0, 12.6)]))
    print(f"tabs {tabs}")
    assert tabs[0] == ("M", ((5.0, 0.0), (10.0, clock_layout.TAB)))
    assert tabs[1][0] == "P" and tabs[1][1][0][0] == pytest.approx(5.0 - clock_layout.ISLAND_OVER)


def test_a_plate_with_no_spine_on_its_left_is_refused():
    print("tabbing a plate whose spine lies right of it")
    with pytest.raises(ValueError, match="no spine"):
        clock_layout.tab_plates(gdstk.Cell("tabs"), 40.0, (10.0, 0.0), ("P", [(12.0, 12.6)]), ("M", [(2.0, 2.6)]))


# Refused schematics and floorplans
def test_floorplan_refuses_a_missing_or_repeated_device(clock):
    parts = clock_layout.parts_of(clock)
    short = [Strip(strip.name, strip.bands, [column[1:] for column in strip.caps]) for strip in clock_layout.FLOORPLAN]
    print("placing a floorplan without the lowest capacitor of each column")
    with pytest.raises(ValueError, match="leaves out"):
        clock_layout.placement(clock, parts, short)
    twice = clock_layout.FLOORPLAN + [Strip("again", [[Group("res", ["XBIAS_XRREF"])]])]
    print("placing XBIAS_XRREF twice")
    with pytest.raises(ValueError, match=r"places \['XBIAS_XRREF'\] twice"):
        clock_layout.placement(clock, parts, twice)


def flat(*devices, ports=None):
    netlist = Netlist("power_clock", ports or list(clock_layout.PORTS))
    netlist.devices = list(devices)
    return netlist


@pytest.mark.parametrize("device, message", [
    (Device("XL", "ind", ["VDD", "VSS"], {}), "does not draw"),
    (Device("XC", "cap_cmim", ["VDD", "VSS"], {"w": "40u", "l": "45u"}), "not square"),
    (Device("XC", "cap_cmim", ["VDD", "VSS"], {"w": "40u"}), "must set l once"),
    (Device("XQ", "npn13G2", ["VDD", "B", "E", "VSS"], {"Nx": "2"}), "one emitter"),
])
def test_parts_refuse_what_the_layout_cannot_draw(device, message):
    print(f"reading {device.name} {device.model} {device.params}")
    with pytest.raises(ValueError, match=message):
        clock_layout.parts_of(flat(device))


def test_draw_refuses_other_ports(pcells):
    print("drawing a power clock without the port CLKQ")
    with pytest.raises(ValueError, match="ports"):
        clock_layout.draw_power_clock(flat(ports=[port for port in clock_layout.PORTS if port != "CLKQ"]), pcells)
