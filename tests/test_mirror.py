# Common-centroid current mirror

import math
from pathlib import Path

import gdstk
import pytest

from adiabatic.ngspice_output import read_repeated
from adiabatic.resistance import run_batch
from sg13layout import layers, library, spice
from sg13layout.mirror import LEAST_FINGER, CurrentMirror, centroid

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "mirror.sp"
CASES = Path(__file__).resolve().parent / "cases"
MIRRORS = [cell for cell in library.CELLS if isinstance(cell, CurrentMirror)]
LIMIT_PCT = 1.0


def ratio_errors(text, count):
    """The ratio_error_pct figures of an ngspice log, in the order printed; exactly count of them."""
    return read_repeated(text, "ratio_error_pct", count)


def bench_with(cells):
    """The mirror bench as signoff would run it at tt, with the given cells in place of the drawn ones."""
    title, *body = BENCH.read_text().splitlines()
    return "\n".join([title, ".lib cornerMOSlv.lib mos_tt", ".temp 27", ".param vdd=1.2", cells, *body]) + "\n"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    return library.build(tmp_path_factory.mktemp("mirrors"), cells=MIRRORS)


def merged_metal1(cell):
    flat = cell.copy(f"{cell.name}_flat").flatten()
    return gdstk.boolean([p for p in flat.polygons if (p.layer, p.datatype) == layers.METAL1], [], "or")


def center(area):
    (x0, y0), (x1, y1) = area
    return ((x0 + x1) / 2, (y0 + y1) / 2)


# Library sizes


def test_three_sizes_and_the_matched_mirror():
    sizes = {(mirror.pattern, mirror.unit.ng) for mirror in MIRRORS}
    print(f"mirrors: {[(m.name, m.ratio, len(m.netlist().devices)) for m in MIRRORS]}")
    assert len(sizes) >= 3
    largest = max(MIRRORS, key=lambda mirror: "".join(mirror.pattern).count("A"))
    assert largest.ratio == 1 and largest is MIRRORS[-1]


# Placement


@pytest.mark.parametrize("mirror", MIRRORS, ids=lambda mirror: mirror.name)
def test_drawn_centroids_coincide(built, mirror):
    built[mirror.name]
    points = {"A": [], "B": []}
    for unit in mirror.units:
        points[unit["role"]].append(center(unit["placed"].active))
    means = {role: (sum(x for x, _ in found) / len(found), sum(y for _, y in found) / len(found)) for role, found in points.items()}
    print(f"{mirror.name}: A at {means['A']}, B at {means['B']}")
    assert len(points["B"]) == mirror.ratio * len(points["A"])
    assert means["A"] == pytest.approx(means["B"], abs=1e-6)


@pytest.mark.parametrize("mirror", MIRRORS, ids=lambda mirror: mirror.name)
def test_rows_end_in_dummies(built, mirror):
    drawn = built[mirror.name]
    assert len(mirror.rows) == len(mirror.pattern) >= 2
    for row in mirror.rows:
        lefts = sorted([(d["placed"].active[0][0], "dummy") for d in row["dummies"]] + [(u["placed"].active[0][0], u["role"]) for u in row["units"]])
        print(" ".join(role for _, role in lefts))
        assert lefts[0][1] == lefts[-1][1] == "dummy"
        assert [role for _, role in lefts].count("dummy") == 2

    # Every dummy strip and gate contact sits on the ring's Metal1
    pieces = merged_metal1(drawn.cell)
    ring = [piece for piece in pieces if piece.contain(center(drawn.port("VSS").box))]
    assert len(ring) == 1
    for row in mirror.rows:
        for dummy in row["dummies"]:
            points = [center(strip) for strip in dummy["placed"].strips] + [center(dummy["bar"])]
            assert all(ring[0].contain(point) for point in points)
        for unit in row["units"]:
            assert not any(ring[0].contain(center(strip)) for strip in unit["placed"].strips)


@pytest.mark.parametrize("mirror", MIRRORS, ids=lambda mirror: mirror.name)
def test_ports_and_ring(built, mirror):
    drawn = built[mirror.name]
    assert {port.name: port.metal for port in drawn.ports} == {"IN": "Metal3", "OUT": "Metal3", "VSS": "Metal1"}
    labels = [label.text for label in drawn.cell.labels]
    assert sorted(labels) == ["IN", "OUT", "VSS"]

    # VSS is labelled below every device, on the ring
    lowest = min(unit["placed"].bbox[0][1] for unit in mirror.units)
    assert drawn.port("VSS").box[1][1] < lowest
    (x0, y0), (x1, y1) = drawn.bounding_box()
    print(f"{mirror.name}: {x1 - x0:.2f} x {y1 - y0:.2f} um")
    assert x1 - x0 <= 60 and y1 - y0 <= 60


# Netlist


@pytest.mark.parametrize("mirror", MIRRORS, ids=lambda mirror: mirror.name)
def test_netlist(built, mirror):
    netlist = built[mirror.name].netlist
    text = spice.subcircuit(netlist)
    units = len("".join(mirror.pattern))
    assert netlist.ports == ["IN", "OUT", "VSS"]
    assert len(netlist.devices) == units + 2 * len(mirror.pattern)
    assert " m=" not in text.lower()
    nets = [tuple(device.nets) for device in netlist.devices]
    assert nets.count(("IN", "IN", "VSS", "VSS")) == "".join(mirror.pattern).count("A")
    assert nets.count(("OUT", "IN", "VSS", "VSS")) == "".join(mirror.pattern).count("B")
    assert nets.count(("VSS",) * 4) == 2 * len(mirror.pattern)
    assert all(device.model == "sg13_lv_nmos" for device in netlist.devices)


# Refused sizes


def test_centroid_of_a_pattern():
    assert centroid(("ABBA", "BAAB"), "A") == (1.5, 0.5)
    assert centroid(("AAB", "BBA"), "A") == (1.0, 1 / 3)


@pytest.mark.parametrize(
    "pattern, fingers, finger, phrase",
    [
        (("ABBA",), 2, 4.0, "two-row rule"),
        ("ABBA", 2, 4.0, "two-row rule"),
        (("ABBA", "BAA"), 2, 4.0, "row-length rule"),
        (("A", "B"), 2, 4.0, "row-length rule"),
        (("AAB", "BBA"), 2, 4.0, "common-centroid rule"),
        (("AB", "AB"), 2, 4.0, "common-centroid rule"),
        (("AA", "AA"), 2, 4.0, "unit rule"),
        (("ABA", "BBB", "ABA"), 2, 4.0, "row-ratio rule"),
        (("AC", "CA"), 2, 4.0, "unit rule"),
        (("AB", "BA"), 3, 4.0, "even count"),
        (("AB", "BA"), 0, 4.0, "even count"),
        (("AB", "BA"), 2, LEAST_FINGER - 0.01, "too short"),
    ],
)
def test_bad_size_refused(pattern, fingers, finger, phrase):
    with pytest.raises(ValueError, match=phrase) as refusal:
        CurrentMirror("mirror_bad", pattern, fingers=fingers, finger=finger)
    print(refusal.value)


def test_refusals_show_rounded_numbers():
    with pytest.raises(ValueError) as refusal:
        CurrentMirror("mirror_bad", ("AAB", "BBA"))
    print(refusal.value)
    assert "breaks the common-centroid rule" in str(refusal.value)
    assert "A (1, 0.333) and B (1, 0.667)" in str(refusal.value)
    assert "0.3333" not in str(refusal.value)

    # Check the limit, which is 2.0999999999999996 as a float
    with pytest.raises(ValueError) as refusal:
        CurrentMirror("mirror_bad", ("AB", "BA"), finger=LEAST_FINGER - 0.01)
    print(refusal.value)
    assert "fingers of 2.09 um" in str(refusal.value)
    assert "which need 2.1 um" in str(refusal.value)
    assert "2.0999" not in str(refusal.value)


def test_least_finger_drawn():
    mirror = CurrentMirror("mirror_short", ("AB", "BA"), finger=LEAST_FINGER)
    assert mirror.finger == pytest.approx(LEAST_FINGER)
    assert CurrentMirror("mirror_ratio", ("ABB", "BAB", "BBA")).ratio == 2


# Bench figures


def test_bench_against_width_ratios(tmp_path):
    figures = ratio_errors(run_batch(tmp_path, bench_with((CASES / "mirror_standins.spice").read_text())), 3)
    # Same gate and drain voltage on both sides, so I(OUT)/I(IN) is the finger-count ratio
    hand = [100 * (51 / 50 - 1), 100 * (52 / (2 * 25) - 1), 100 * abs(99 / 100 - 1)]
    print(f"bench {figures}, by hand {hand}")
    for measured, expected in zip(figures, hand):
        assert measured == pytest.approx(expected, abs=0.01)


def test_bench_without_a_cell_fails(tmp_path):
    standins = (CASES / "mirror_standins.spice").read_text()
    start = standins.index(".subckt mirror_1to1_u8")
    with pytest.raises(RuntimeError, match="ngspice") as refused:
        ratio_errors(run_batch(tmp_path, bench_with(standins[:start])), 3)
    print(str(refused.value)[-600:])


@pytest.mark.parametrize(
    "text, phrase",
    [
        ("ratio_error_pct = 0.5\nratio_error_pct = nan\n", "not finite"),
        ("ratio_error_pct = 0.5\nratio_error_pct = 0.3%\n", "unparsed"),
        ("ratio_error_pct = 0.5\n", "1 ratio_error_pct figures"),
        ("", "0 ratio_error_pct figures"),
    ],
)
def test_garbled_figures_refused(text, phrase):
    with pytest.raises(ValueError, match=phrase):
        ratio_errors(text, 2)


@pytest.mark.parametrize("values", [(0.2, 1.01), (1.01, 0.2)])
def test_worst_figure_either_order(values):
    text = "".join(f"ratio_error_pct = {value}\n" for value in values)
    assert max(ratio_errors(text, 2)) == 1.01 > LIMIT_PCT


@pytest.mark.parametrize("model, temp", [("mos_tt_mismatch", "27"), ("mos_ss_mismatch", "-40")])
def test_single_unit_mirror_misses_the_row(tmp_path, model, temp):
    deck = (CASES / "mirror_single.sp").read_text()
    assert "mos_tt_mismatch" in deck and ".temp 27" in deck
    deck = deck.replace("mos_tt_mismatch", model).replace(".temp 27", f".temp {temp}")
    figures = ratio_errors(run_batch(tmp_path, deck), 30)
    print(f"{model} at {temp} C: worst {max(figures):.2f}%, rms {math.sqrt(sum(v * v for v in figures) / 30):.2f}%")
    assert max(figures) > LIMIT_PCT
