# Sizes of the golden last stage

from pathlib import Path

from adiabatic import spice_reader

ROOT = Path(__file__).resolve().parents[1]
CLAMP_BOUND_UM = 40.0


def clamp_widths():
    stage = spice_reader.read(ROOT / "cells" / "stage3.spice")["stage3"]
    return {device.name: spice_reader.value(device.params["w"]) * 1e6 for device in stage.devices if device.model == "sg13_lv_pmos"}


def test_clamp_meets_coupling_bound():
    widths = clamp_widths()
    print("clamp widths (um):", widths)
    assert sorted(widths) == ["XPC_F", "XPC_T"]
    assert all(width <= CLAMP_BOUND_UM for width in widths.values())


def test_rails_are_sized_alike():
    stage = spice_reader.read(ROOT / "cells" / "stage3.spice")["stage3"]
    sizes = {device.name: dict(device.params) for device in stage.devices}
    for true_name in [name for name in sizes if name.endswith("_T")]:
        print(true_name, sizes[true_name])
        assert sizes[true_name] == sizes[true_name[:-2] + "_F"]
