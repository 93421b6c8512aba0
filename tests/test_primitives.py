# Guard-ring and transmission-gate-pair primitives

import gdstk
import pytest

from sg13layout import guard_ring, layers, library, spice
from sg13layout.guard_ring import BODY, LEAST_BOX, MARGIN, GuardRing, draw_probe, probe_device
from sg13layout.mos import Mos
from sg13layout.pcells import PCellLibrary
from sg13layout.tgate import LEAST_FINGER, PORTS, TGatePair

GUARD_RINGS = [cell for cell in library.CELLS if isinstance(cell, GuardRing)]
TGATES = [cell for cell in library.CELLS if isinstance(cell, TGatePair)]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("primitives")
    return folder, library.build(folder)


@pytest.fixture(scope="module")
def pcells(built):
    folder, _ = built
    made = PCellLibrary(folder / "pcells")
    for primitive in library.CELLS:
        primitive.request(made)
    made.build()
    return made


def merged_metal1(cell):
    flat = cell.copy(f"{cell.name}_flat").flatten()
    shapes = [p for p in flat.polygons if (p.layer, p.datatype) == layers.METAL1]
    return gdstk.boolean(shapes, [], "or")


def piece_at(pieces, point):
    for piece in pieces:
        if piece.contain(point):
            return piece
    raise AssertionError(f"no Metal1 at {point}")


def center(area):
    (x0, y0), (x1, y1) = area
    return ((x0 + x1) / 2, (y0 + y1) / 2)


def test_three_sizes_each():
    assert len({(ring.kind, ring.width, ring.height) for ring in GUARD_RINGS if ring.kind == "p"}) >= 3
    assert len({(ring.kind, ring.width, ring.height) for ring in GUARD_RINGS if ring.kind == "n"}) >= 3
    assert len({gate.width for gate in TGATES}) >= 3


def test_files_written(built):
    folder, made = built
    assert sorted(made) == sorted(cell.name for cell in library.CELLS)
    for name, drawn in made.items():
        written = gdstk.read_gds(str(folder / "gds" / f"{name}.gds"))
        top = [cell.name for cell in written.top_level()]
        assert top == [name]
        assert any(cell.name.startswith(("nmos_", "pmos_", "cmim_", "npn13G2_")) for cell in written.cells), "no PCell subcell"
        text = (folder / "netlists" / f"{name}.spice").read_text()
        assert f".subckt {name} {' '.join(drawn.netlist.ports)}" in text
        assert " m=" not in text.lower()


@pytest.mark.parametrize("primitive", GUARD_RINGS, ids=lambda p: p.name)
def test_guard_ring(built, primitive):
    drawn = built[1][primitive.name]
    net = BODY[primitive.kind]
    assert sorted(port.name for port in drawn.ports) == sorted(["D", "G", "S", net])
    assert drawn.netlist.ports == ["D", "G", "S", net]
    [device] = drawn.netlist.devices
    assert device.model == {"p": "sg13_lv_nmos", "n": "sg13_lv_pmos"}[primitive.kind]
    assert device.nets == ["D", "G", "S", net]

    # Body port on the ring alone, outside the box that holds the probe
    port = drawn.port(net)
    assert port.metal == "Metal1"
    assert port.box[1][1] <= 0 or port.box[0][1] >= primitive.height


@pytest.mark.parametrize("kind", sorted(LEAST_BOX))
def test_guard_ring_limit_from_probe(pcells, kind):
    scratch = gdstk.Cell(f"probe_{kind}")
    draw_probe(scratch, pcells, probe_device(kind), (0, 0))
    (x0, y0), (x1, y1) = scratch.bounding_box()
    print(f"{kind} probe {x1 - x0:.3f} x {y1 - y0:.3f} um, limit {LEAST_BOX[kind]}")
    assert (x1 - x0 + 2 * MARGIN, y1 - y0 + 2 * MARGIN) == pytest.approx(LEAST_BOX[kind])


@pytest.mark.parametrize(
    "kind, width, height",
    [
        ("p", 2.255, 2.59),
        ("p", 2.26, 2.585),
        ("p", 2.255, 2.585),
        ("n", 2.425, 2.72),
        ("n", 2.43, 2.715),
        ("n", 2.26, 2.59),
    ],
)
def test_guard_ring_under_its_box_refused(kind, width, height):
    with pytest.raises(ValueError, match="too small") as refusal:
        GuardRing(f"guard_ring_{kind}_small", kind, width, height)
    print(refusal.value)
    assert "at least {} x {} um".format(*LEAST_BOX[kind]) in str(refusal.value)


@pytest.mark.parametrize(
    "kind, width, height, phrase",
    [
        ("q", 4, 3, "neither 'p' nor 'n'"),
        ("P", 4, 3, "neither 'p' nor 'n'"),
        (None, 4, 3, "neither 'p' nor 'n'"),
        ("p", -4, 3, "width of -4 um is no positive size"),
        ("n", 4, -3, "height of -3 um is no positive size"),
        ("p", 0, 3, "width of 0 um is no positive size"),
        ("p", 4, 0.0, "height of 0 um is no positive size"),
        ("p", float("nan"), 3, "no positive size"),
        ("p", float("inf"), 3, "no positive size"),
        ("p", True, 3, "no positive size"),
        ("p", "4", 3, "no positive size"),
        ("p", None, 3, "no positive size"),
    ],
)
def test_bad_guard_ring_refused(kind, width, height, phrase):
    with pytest.raises(ValueError, match=phrase) as refusal:
        GuardRing("guard_ring_bad", kind, width, height)
    print(refusal.value)


def test_guard_ring_function_refuses_before_drawing():
    # No PCell library is needed, as nothing is requested
    with pytest.raises(ValueError, match="neither 'p' nor 'n'"):
        guard_ring.guard_ring("guard_ring_bad", 4, 3, kind="q", library=None)
    with pytest.raises(ValueError, match="too small"):
        guard_ring.guard_ring("guard_ring_bad", 2.0, 3, kind="p", library=None)


def test_guard_ring_refusal_shows_rounded_numbers():
    with pytest.raises(ValueError) as refusal:
        GuardRing("guard_ring_bad", "n", 0.1 * 23, 2.72)
    print(refusal.value)
    assert "a 2.3 x 2.72 um box" in str(refusal.value)
    assert "2.3000000000000003" not in str(refusal.value)


def test_drawn_probe_checked_too(pcells, monkeypatch):
    # Let a smaller box through the constructor, as a kit with a larger probe PCell would
    monkeypatch.setitem(guard_ring.LEAST_BOX, "p", (1.0, 1.0))
    ring = GuardRing("guard_ring_p_tiny", "p", 2.0, 2.0)
    with pytest.raises(ValueError, match="too small for the drawn probe") as refusal:
        ring.draw(pcells)
    print(refusal.value)
    assert "which need 2.26 x 2.59 um" in str(refusal.value)


@pytest.mark.parametrize("kind", sorted(LEAST_BOX))
def test_guard_ring_at_its_box_drawn(pcells, kind):
    width, height = LEAST_BOX[kind]
    ring = GuardRing(f"guard_ring_{kind}_limit", kind, width, height)
    print(f"{kind} ring {width} x {height} um: drawn")

    # Check that the probe's shapes keep MARGIN from every side of the box
    drawn = ring.draw(pcells)
    flat = drawn.cell.copy(f"{drawn.name}_flat").flatten()
    inside = []
    for polygon in flat.polygons:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        if x0 >= -1e-9 and y0 >= -1e-9 and x1 <= width + 1e-9 and y1 <= height + 1e-9:
            inside.append(polygon)
    (x0, y0), (x1, y1) = gdstk.Cell("inside").add(*inside).bounding_box()
    print(f"probe shapes from ({x0:.3f}, {y0:.3f}) to ({x1:.3f}, {y1:.3f})")
    assert (x0, y0, x1, y1) == pytest.approx((MARGIN, MARGIN, width - MARGIN, height - MARGIN))


@pytest.mark.parametrize("primitive", TGATES, ids=lambda p: p.name)
def test_tgate_pair(built, primitive):
    drawn = built[1][primitive.name]
    assert sorted(port.name for port in drawn.ports) == sorted(PORTS)
    metals = {port.name: port.metal for port in drawn.ports}
    assert metals["VSS"] == metals["VDD"] == "Metal1"
    assert all(metals[net] == "Metal4" for net in ("A", "Y", "AB", "YB"))

    # Each gate's nMOS and pMOS width, summed over its units
    widths = {}
    for device in drawn.netlist.devices:
        if device.name.startswith("XM"):
            key = (device.model, tuple(device.nets))
            widths[key] = widths.get(key, 0) + float(device.params["w"].rstrip("u"))
    assert widths == {
        ("sg13_lv_nmos", ("Y", "EN", "A", "VSS")): pytest.approx(primitive.width),
        ("sg13_lv_nmos", ("YB", "EN", "AB", "VSS")): pytest.approx(primitive.width),
        ("sg13_lv_pmos", ("Y", "ENB", "A", "VDD")): pytest.approx(2 * primitive.width),
        ("sg13_lv_pmos", ("YB", "ENB", "AB", "VDD")): pytest.approx(2 * primitive.width),
    }
    assert len([d for d in drawn.netlist.devices if d.name.startswith("XD")]) == 4


@pytest.mark.parametrize("primitive", TGATES, ids=lambda p: p.name)
def test_dummies_on_rails(built, primitive):
    drawn = built[1][primitive.name]
    for device in drawn.netlist.devices:
        if device.name.startswith("XDN"):
            assert device.nets == ["VSS"] * 4
        if device.name.startswith("XDP"):
            assert device.nets == ["VDD"] * 4

    # Every strip and the gate contact of each dummy share the ring's Metal1
    pieces = merged_metal1(drawn.cell)
    for kind, net in (("nmos", "VSS"), ("pmos", "VDD")):
        rail = piece_at(pieces, center(drawn.port(net).box))
        dummies = primitive.rows[kind]["dummies"]
        assert len(dummies) == 2
        for dummy in dummies:
            points = [center(strip) for strip in dummy["placed"].strips] + [center(dummy["bar"])]
            assert all(rail.contain(point) for point in points), f"{kind} dummy not on {net}"


def test_unit_fingers_off_the_rail(built):
    drawn = built[1]["tgate_pair_w2"]
    pieces = merged_metal1(drawn.cell)
    rail = piece_at(pieces, center(drawn.port("VSS").box))
    for unit in TGATES[0].rows["nmos"]["units"]:
        assert not any(rail.contain(center(strip)) for strip in unit["placed"].strips)


def test_odd_finger_refused():
    with pytest.raises(ValueError, match="10 nm"):
        TGatePair("tgate_pair_bad", 0.51, finger=0.255)
    with pytest.raises(ValueError, match="10 nm"):
        Mos("nmos", 0.255)
    assert Mos("nmos", 0.52, ng=2).finger == pytest.approx(0.26)


def test_odd_finger_count_refused():
    with pytest.raises(ValueError, match="even finger count"):
        TGatePair("tgate_pair_bad", 3.0)


def test_short_finger_refused():
    with pytest.raises(ValueError, match="too short"):
        TGatePair("tgate_pair_bad", 1.0, finger=0.5)
    with pytest.raises(ValueError, match="too short"):
        TGatePair("tgate_pair_bad", 2 * (LEAST_FINGER - 0.01), finger=LEAST_FINGER - 0.01)
    assert TGatePair("tgate_pair_least", 2 * LEAST_FINGER, finger=LEAST_FINGER).units["nmos"].finger == pytest.approx(LEAST_FINGER)


@pytest.mark.parametrize("width, finger", [(0, 1.0), (-2.0, 1.0), (2.0, 0), (2.0, -1.0), (1.0, 1.0)])
def test_empty_tgate_refused(width, finger):
    with pytest.raises(ValueError, match="even finger count of two or more") as refusal:
        TGatePair("tgate_pair_bad", width, finger=finger)
    print(refusal.value)


def test_tgate_refusals_show_rounded_numbers():
    with pytest.raises(ValueError) as refusal:
        TGatePair("tgate_pair_bad", 2 * 0.7000000000000001, finger=0.1 * 7)
    print(refusal.value)
    assert "fingers of 0.7 um" in str(refusal.value) and "need 0.75 um" in str(refusal.value)
    assert "0.7000000000000001" not in str(refusal.value)

    with pytest.raises(ValueError) as refusal:
        TGatePair("tgate_pair_bad", 0.1 * 3 * 10, finger=1.0)
    print(refusal.value)
    assert "3 um in fingers of 1 um" in str(refusal.value)
    assert "3.0000000000000004" not in str(refusal.value)


def test_netlist_writes(built):
    drawn = built[1]["tgate_pair_w4"]
    text = spice.subcircuit(drawn.netlist)
    assert "XDN_L VSS VSS VSS VSS sg13_lv_nmos" in text
    assert "XMP_T1 Y ENB A VDD sg13_lv_pmos w=4u l=0.13u ng=2" in text
