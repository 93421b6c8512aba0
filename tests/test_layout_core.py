# Layout core: PCell bridge, port labels and cut arrays

import gdstk
import pytest

from sg13layout import draw, layers
from sg13layout.cell import LayoutCell, Netlist
from sg13layout.draw import box
from sg13layout.pcells import PCellLibrary

NMOS = {"w": "2u", "l": "0.13u", "ng": 2}


def modified(folder):
    return {path.name: path.stat().st_mtime_ns for path in sorted(folder.iterdir()) if path.is_file()}


def test_missing_klayout_named(tmp_path):
    library = PCellLibrary(tmp_path, klayout="klayout-missing")
    library.request("nmos", **NMOS)
    with pytest.raises(RuntimeError, match="klayout-missing is not on PATH"):
        library.build()


def test_empty_path_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", "")
    library = PCellLibrary(tmp_path)
    library.request("nmos", **NMOS)
    with pytest.raises(RuntimeError, match="klayout is not on PATH"):
        library.build()


def test_unknown_kit_named(tmp_path):
    library = PCellLibrary(tmp_path, kit="nokit")
    library.request("nmos", **NMOS)
    with pytest.raises(RuntimeError, match="kit nokit has no SG13_dev PCell library"):
        library.build()


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pcells")
    library = PCellLibrary(folder)
    name = library.request("nmos", **NMOS)
    library.build()
    return folder, library, name


def test_nmos_variant_layers(built):
    _, library, name = built
    cell = library.cell(name)
    found = {(polygon.layer, polygon.datatype) for polygon in cell.polygons}
    print(name, sorted(found))
    for layer in (layers.ACTIV, layers.GATPOLY, layers.METAL1):
        assert layer in found


def test_second_build_reuses_variants(built):
    folder, _, name = built
    before = modified(folder)
    print(before)
    assert {"pcells.gds", "pcells.json", "request.json"} <= set(before)

    # Build the same request again from a new library
    again = PCellLibrary(folder)
    assert again.request("nmos", **NMOS) == name
    again.build()
    assert modified(folder) == before
    assert again.cell(name).name == name

    # Check that a new variant does run KLayout
    again.request("nmos", w="1u", l="0.13u", ng=1)
    again.build()
    after = modified(folder)
    assert after["pcells.gds"] != before["pcells.gds"]
    assert again.cell(name).name == name


@pytest.mark.parametrize("metal", layers.METALS)
def test_port_label(metal):
    made = LayoutCell(gdstk.Cell(f"label_{metal}"), [], Netlist("label", ["A"]))
    area = draw.rect(made.cell, layers.METAL_LAYER[metal], box(0.4, 1.0, 2.4, 1.6))
    made.add_port("A", metal, area)

    (label,) = made.cell.labels
    print(metal, label.text, label.layer, label.texttype, label.origin)
    assert label.text == "A"
    assert (label.layer, label.texttype) == (layers.METAL_LAYER[metal][0], 25)
    (x0, y0), (x1, y1) = area
    x, y = label.origin
    assert x0 < x < x1 and y0 < y < y1
    assert made.port("A").metal == metal and made.port("A").box == area
    with pytest.raises(KeyError):
        made.port("B")


@pytest.mark.parametrize("size", [0.28, 0.1])
def test_cut_array_refuses_small_area(size):
    cell = gdstk.Cell("small")
    with pytest.raises(ValueError, match="Via1 does not fit"):
        draw.cut_array(cell, "Via1", box(0, 0, size, 1.0))
    with pytest.raises(ValueError, match="Via1 does not fit"):
        draw.cut_array(cell, "Via1", box(0, 0, 1.0, size))
    assert cell.polygons == []


# Via1 is 0.19 um on a 0.48 um pitch with 0.05 um of metal around the array
@pytest.mark.parametrize(
    "width, height, columns, rows",
    [(1.0, 1.0, 2, 2), (0.29, 0.29, 1, 1), (1.0, 0.29, 2, 1), (2.0, 1.0, 4, 2), (0.77, 0.76, 2, 1)],
)
def test_cut_array_counts(width, height, columns, rows):
    cell = gdstk.Cell("cuts")
    area = box(0, 0, width, height)
    count = draw.cut_array(cell, "Via1", area)
    print(f"{width} x {height} um: {count} cuts")
    assert count == columns * rows
    assert len(cell.polygons) == count

    corners = [polygon.bounding_box() for polygon in cell.polygons]
    assert {(polygon.layer, polygon.datatype) for polygon in cell.polygons} == {layers.VIA1}
    for (x0, y0), (x1, y1) in corners:
        assert x1 - x0 == pytest.approx(0.19) and y1 - y0 == pytest.approx(0.19)
        assert x0 >= 0.05 - 1e-9 and y0 >= 0.05 - 1e-9
        assert x1 <= width - 0.05 + 1e-9 and y1 <= height - 0.05 + 1e-9
    assert len({round(x0, 4) for (x0, _), _ in corners}) == columns
    assert len({round(y0, 4) for (_, y0), _ in corners}) == rows


# Via2 is 0.19 um at 0.22 um space: three fit in 1.01 um, two in 0.6 um
@pytest.mark.parametrize("height, count", [(1.01, 3), (1.005, 2), (0.6, 2), (0.595, 1), (0.19, 1)])
def test_cut_column_counts(height, count):
    cell = gdstk.Cell("column")
    cuts = draw.cut_column(cell, "Via2", 1.0, 2.0, 2.0 + height)
    print(f"{height} um: {len(cuts)} cuts")
    assert len(cuts) == count == len(cell.polygons)
    for (x0, y0), (x1, y1) in cuts:
        assert (x0, x1) == (pytest.approx(0.905), pytest.approx(1.095))
        assert 2.0 - 1e-9 <= y0 and y1 <= 2.0 + height + 1e-9
    for lower, upper in zip(cuts, cuts[1:]):
        assert upper[0][1] - lower[1][1] == pytest.approx(0.22)


def test_cut_column_refuses_short_span():
    cell = gdstk.Cell("short")
    with pytest.raises(ValueError, match="no Via2 fits"):
        draw.cut_column(cell, "Via2", 0.0, 0.0, 0.185)
    assert cell.polygons == []
