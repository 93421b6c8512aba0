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


def test_every_port_is_labelled_on_metal4(stage3, pcells):
    made = stage_layout.draw_stage(stage3, pcells)
    labels = {label.text: label for label in made.cell.labels}
    print("labels", sorted(labels))
    assert sorted(labels) == sorted(stage3.ports)
    for label in labels.values():
        assert (label.layer, label.texttype) == (layers.METAL4[0], layers.LABEL_DATATYPE)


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
