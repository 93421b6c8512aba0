# Layout core: PCell bridge, port labels and cut arrays

import json
import shutil

import gdstk
import pytest

from sg13layout import draw, layers, pcells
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


@pytest.fixture
def cached(built, tmp_path):
    """A copy of the first build's folder, checked to be served without a KLayout run."""
    folder, _, name = built
    copy = tmp_path / "pcells"
    shutil.copytree(folder, copy)
    before = modified(copy)
    library = PCellLibrary(copy)
    library.request("nmos", **NMOS)
    library.build()
    assert modified(copy) == before, "the copied cache was not reused"
    print(f"cache copied to {copy}: {sorted(before)}")
    return copy, name


def rebuilt(folder, name):
    """Build the first variant again; return whether KLayout wrote a new pcells.gds."""
    before = (folder / "pcells.gds").stat().st_mtime_ns
    library = PCellLibrary(folder)
    library.request("nmos", **NMOS)
    library.build()
    assert library.cell(name).name == name
    ran = (folder / "pcells.gds").stat().st_mtime_ns != before
    print(f"KLayout {'ran' if ran else 'did not run'}")
    return ran


def test_cached_build_checks_kit(cached):
    folder, _ = cached
    before = modified(folder)
    library = PCellLibrary(folder, kit="nokit")
    library.request("nmos", **NMOS)
    with pytest.raises(RuntimeError, match="kit nokit has no SG13_dev PCell library"):
        library.build()
    assert modified(folder) == before


@pytest.mark.parametrize("empty_path", [False, True], ids=["named", "empty_path"])
def test_cached_build_checks_klayout(cached, monkeypatch, empty_path):
    folder, _ = cached
    before = modified(folder)
    if empty_path:
        monkeypatch.setenv("PATH", "")
        library, message = PCellLibrary(folder), "klayout is not on PATH"
    else:
        library, message = PCellLibrary(folder, klayout="klayout-missing"), "klayout-missing is not on PATH"
    library.request("nmos", **NMOS)
    with pytest.raises(RuntimeError, match=message):
        library.build()
    assert modified(folder) == before


class Rerun(Exception):
    pass


@pytest.fixture
def runs(monkeypatch):
    """Record each KLayout run the library starts and stop it there, to save the run's time."""
    started = []

    def run(self, *args):
        started.append(args)
        raise Rerun

    monkeypatch.setattr(PCellLibrary, "_run", run)
    return started


def test_changed_kit_sources_rebuild(cached):
    folder, name = cached
    listing = folder / "pcells.json"
    stored = json.loads(listing.read_text())
    print(f"stored kit PCell hash: {stored['stamp']['kit_pcells']}")
    stored["stamp"]["kit_pcells"] = "0" * 64
    listing.write_text(json.dumps(stored))
    assert rebuilt(folder, name)
    assert json.loads(listing.read_text())["stamp"]["kit_pcells"] != "0" * 64
    assert not rebuilt(folder, name)


def test_changed_script_rebuilds(cached, tmp_path, monkeypatch):
    folder, name = cached
    script = tmp_path / "klayout_pcells.py"
    script.write_text(pcells.SCRIPT.read_text() + "# one more line\n")
    monkeypatch.setattr(pcells, "SCRIPT", script)
    assert rebuilt(folder, name)
    assert not rebuilt(folder, name)


@pytest.mark.parametrize("key", ["kit", "kit_pcells", "script", "klayout"])
def test_each_stamp_entry_checked(cached, runs, key):
    folder, _ = cached
    listing = folder / "pcells.json"
    stored = json.loads(listing.read_text())
    print(f"stored {key}: {stored['stamp'][key]}")
    stored["stamp"][key] += " changed"
    listing.write_text(json.dumps(stored))
    library = PCellLibrary(folder)
    library.request("nmos", **NMOS)
    with pytest.raises(Rerun):
        library.build()
    assert len(runs) == 1


def truncate(text):
    return text[: len(text) // 2]


def drop_stamp(text):
    return json.dumps(json.loads(text)["variants"])


def stamp_as_text(text):
    stored = json.loads(text)
    stored["stamp"] = str(stored["stamp"])
    return json.dumps(stored)


def variant_as_text(text):
    stored = json.loads(text)
    stored["variants"] = {name: str(value) for name, value in stored["variants"].items()}
    return json.dumps(stored)


GARBLES = {
    "empty": lambda text: "",
    "truncated": truncate,
    "list": lambda text: json.dumps([text]),
    "no_stamp": drop_stamp,
    "stamp_as_text": stamp_as_text,
    "variant_as_text": variant_as_text,
}


@pytest.mark.parametrize("garble", GARBLES)
def test_garbled_listing_starts_a_run(cached, runs, garble):
    folder, _ = cached
    listing = folder / "pcells.json"
    listing.write_text(GARBLES[garble](listing.read_text()))
    print(f"{garble}: {listing.read_text()[:80]!r}")
    library = PCellLibrary(folder)
    library.request("nmos", **NMOS)
    with pytest.raises(Rerun):
        library.build()
    assert len(runs) == 1


def test_undecodable_listing_starts_a_run(cached, runs):
    folder, _ = cached
    (folder / "pcells.json").write_bytes(b"\xff\xfe{")
    library = PCellLibrary(folder)
    library.request("nmos", **NMOS)
    with pytest.raises(Rerun):
        library.build()
    assert len(runs) == 1


def test_garbled_listing_rebuilds(cached):
    folder, name = cached
    listing = folder / "pcells.json"
    listing.write_text(truncate(listing.read_text()))
    assert rebuilt(folder, name)
    assert set(json.loads(listing.read_text())) == {"stamp", "gds", "variants"}
    assert not rebuilt(folder, name)


def test_changed_gds_rebuilds(cached):
    folder, name = cached
    gds = folder / "pcells.gds"
    gds.write_bytes(gds.read_bytes() + bytes(4))
    assert rebuilt(folder, name)
    assert not rebuilt(folder, name)


def test_tree_hash(tmp_path):
    (tmp_path / "ihp").mkdir()
    (tmp_path / "ihp" / "nmos_code.py").write_text("width = 1\n")
    (tmp_path / "tech.json").write_text("{}\n")
    first = pcells.tree_hash(tmp_path)
    print(first)
    assert pcells.tree_hash(tmp_path) == first

    # Change a file's content, then its name, then add a file
    (tmp_path / "ihp" / "nmos_code.py").write_text("width = 2\n")
    second = pcells.tree_hash(tmp_path)
    (tmp_path / "ihp" / "nmos_code.py").rename(tmp_path / "ihp" / "pmos_code.py")
    third = pcells.tree_hash(tmp_path)
    (tmp_path / "ihp" / "empty.py").write_text("")
    fourth = pcells.tree_hash(tmp_path)
    assert len({first, second, third, fourth}) == 4

    # Leave byte-code caches out
    (tmp_path / "ihp" / "__pycache__").mkdir()
    (tmp_path / "ihp" / "__pycache__" / "pmos_code.cpython-311.pyc").write_bytes(b"\0")
    (tmp_path / "stray.pyc").write_bytes(b"\0")
    assert pcells.tree_hash(tmp_path) == fourth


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
