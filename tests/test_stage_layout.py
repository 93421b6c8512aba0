# Stage layout generated from the golden schematic

import copy
from pathlib import Path

import pytest

from adiabatic import spice_reader, stage_layout
from sg13layout import layers
from sg13layout.pcells import PCellLibrary

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def stage3():
    return spice_reader.read(ROOT / "cells" / "stage3.spice")["stage3"]


@pytest.fixture(scope="module")
def pcells(tmp_path_factory, stage3):
    library = PCellLibrary(tmp_path_factory.mktemp("pcells"))
    for mos, _ in stage_layout.devices_of(stage3).values():
        mos.request(library)
    library.build()
    return library


def test_every_device_is_placed(stage3, pcells):
    made = stage_layout.draw_stage(stage3, pcells)
    placed = [reference.cell.name for reference in made.cell.references]
    wanted = [mos.variant for mos, _ in stage_layout.devices_of(stage3).values()]
    print("placed", placed)
    assert sorted(placed) == sorted(wanted)


def test_every_port_is_labelled_on_metal3(stage3, pcells):
    made = stage_layout.draw_stage(stage3, pcells)
    labels = {label.text: label for label in made.cell.labels}
    print("labels", sorted(labels))
    assert sorted(labels) == sorted(stage3.ports)
    for label in labels.values():
        assert (label.layer, label.texttype) == (layers.METAL3[0], layers.LABEL_DATATYPE)


def test_placement_must_list_every_device(stage3, pcells):
    placement = copy.deepcopy(stage_layout.PLACEMENTS["stage3"])
    placement.nmos.remove("XND_F")
    with pytest.raises(ValueError, match="placement lists"):
        stage_layout.draw_stage(stage3, pcells, placement)


def test_body_must_match_its_ring(stage3, pcells):
    broken = copy.deepcopy(stage3)
    broken.devices[0].nets[3] = "VDD"
    with pytest.raises(ValueError, match="guard ring is VSS"):
        stage_layout.draw_stage(broken, pcells)


def test_net_without_track_is_refused(stage3, pcells):
    placement = copy.deepcopy(stage_layout.PLACEMENTS["stage3"])
    placement.tracks.remove("DF")
    with pytest.raises(ValueError, match="no track for nets"):
        stage_layout.draw_stage(stage3, pcells, placement)


def test_other_devices_are_refused(stage3):
    broken = copy.deepcopy(stage3)
    broken.devices[0].model = "cap_cmim"
    with pytest.raises(ValueError, match="does not draw"):
        stage_layout.devices_of(broken)


def inside(inner, outer):
    (ix0, iy0), (ix1, iy1) = inner
    (ox0, oy0), (ox1, oy1) = outer
    return ox0 - 1e-6 <= ix0 and ix1 <= ox1 + 1e-6 and oy0 - 1e-6 <= iy0 and iy1 <= oy1 + 1e-6


def test_load_current_has_two_cuts_everywhere(stage3, pcells):
    made = stage_layout.draw_stage(stage3, pcells)
    shapes = {}
    for polygon in made.cell.polygons:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        shapes.setdefault((polygon.layer, polygon.datatype), []).append(((x0, y0), (x1, y1)))
    tracks = {port.name: port.box for port in made.ports}
    columns = [b for b in shapes[layers.METAL2] if b[1][0] - b[0][0] < 0.21 and b[1][1] - b[0][1] > 1.0]
    assert len(columns) == 2 + 2 + 2 * 5 + 2 * 7 + 6 + 2

    # Count the cuts at both ends of every Metal2 column, by the track that it reaches
    checked = 0
    for column in columns:
        lifts = [cut for cut in shapes[layers.VIA2] if inside(cut, column)]
        nets = {net for net, track in tracks.items() for cut in lifts if inside(cut, track)}
        drops = [cut for cut in shapes[layers.VIA1] if inside(cut, column)]
        print(f"column at x = {column[0][0]:.3f}: {sorted(nets)}, {len(drops)} Via1, {len(lifts)} Via2")
        assert len(nets) == 1

        # Skip the gate columns, whose Via1 sits on the gate bar below the Activ
        if nets & {"OT", "OF", "PHI"} and min(cut[0][1] for cut in drops) > 0:
            assert len(drops) >= 2 and len(lifts) >= 3
            checked += 1
    assert checked == 2 * 2 + 2 * 5 + 2 * 7
