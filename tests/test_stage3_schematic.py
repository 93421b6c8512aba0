# Sizes of the golden last stage

import copy
from pathlib import Path

import pytest

from adiabatic import spice_reader

ROOT = Path(__file__).resolve().parents[1]

# The clamp sweep of the stage-3 bench reached the 60 mV logic-0 limit at about 24 um, at ff and 1 MHz
CLAMP_BOUND_UM = 24.0


def last_stage():
    return spice_reader.read(ROOT / "cells" / "stage3.spice")["stage3"]


def clamp_faults(stage, bound=CLAMP_BOUND_UM):
    """Each clamp pMOS wider than the bound, by name; a stage without both clamps is refused."""
    widths = {device.name: spice_reader.value(device.params["w"]) * 1e6 for device in stage.devices if device.model == "sg13_lv_pmos"}
    print("clamp widths (um):", widths)
    if sorted(widths) != ["XPC_F", "XPC_T"]:
        raise ValueError(f"{stage.name} has the clamps {sorted(widths)}, not XPC_T and XPC_F")
    return [name for name, width in sorted(widths.items()) if width > bound + 1e-9]


def widened(stage, name, width):
    changed = copy.deepcopy(stage)
    for device in changed.devices:
        if device.name == name:
            device.params["w"] = width
    return changed


def test_clamp_meets_the_1mhz_bound():
    assert clamp_faults(last_stage()) == []


@pytest.mark.parametrize("name", ["XPC_T", "XPC_F"])
def test_clamp_just_past_the_bound_fails(name):
    stage = last_stage()
    assert clamp_faults(widened(stage, name, "24u")) == []
    assert clamp_faults(widened(stage, name, "24.05u")) == [name]


def test_missing_clamp_is_refused():
    stage = last_stage()
    stage.devices = [device for device in stage.devices if device.name != "XPC_F"]
    with pytest.raises(ValueError, match="not XPC_T and XPC_F"):
        clamp_faults(stage)


def test_rails_are_sized_alike():
    stage = last_stage()
    sizes = {device.name: dict(device.params) for device in stage.devices}
    for true_name in [name for name in sizes if name.endswith("_T")]:
        print(true_name, sizes[true_name])
        assert sizes[true_name] == sizes[true_name[:-2] + "_F"]
