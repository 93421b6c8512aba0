# Power-clock tank schematic

import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CELL = ROOT / "cells" / "power_clock_tank.spice"
KIT = {"sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "npn13G2": 4, "rhigh": 3, "rppd": 3, "cap_cmim": 2}


def instances(text):
    """The instance lines of the one subcircuit, as (name, nets, model, parameters)."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*") or words[0].startswith("."):
            continue
        if not words[0].upper().startswith("X"):
            raise ValueError(f"{words[0]} is not a subcircuit instance, so it is an ideal element")
        nets = [word for word in words[1:] if "=" not in word]
        found.append((words[0], nets[:-1], nets[-1], [word for word in words[1:] if "=" in word]))
    return found


def test_tank_uses_kit_devices_only():
    found = instances(CELL.read_text())
    print(f"{len(found)} instances")
    assert len(found) == 15
    for name, nets, model, parameters in found:
        assert model in KIT, f"{name} uses {model}"
        assert len(nets) == KIT[model], f"{name} has {len(nets)} pins"
        assert not any(word.lower().startswith("m=") for word in parameters), f"{name} has m="


def test_ideal_element_is_refused():
    with pytest.raises(ValueError, match="ideal element"):
        instances(".subckt t PHI VDD VSS\nR1 PHI VSS 10k\n.ends t\n")


def test_ports_match_the_configuration():
    with open(ROOT / "signoff" / "clock_study.toml", "rb") as handle:
        configuration = tomllib.load(handle)
    entry = next(cell for cell in configuration["cell"] if cell["name"] == "power_clock_tank")
    header = next(line for line in CELL.read_text().splitlines() if line.startswith(".subckt"))
    print(header)
    assert header.split()[2:] == entry["ports"].split()
    assert "power_clock_tank" in configuration["library"]["cells"]
    assert any(bench["name"] == "clock" for bench in configuration["bench"])


def test_tank_stays_out_of_the_driver_signoff():
    with open(ROOT / "signoff" / "driver.toml", "rb") as handle:
        configuration = tomllib.load(handle)
    print(configuration["library"]["cells"])
    assert "power_clock_tank" not in configuration["library"]["cells"]
    assert all(cell["name"] != "power_clock_tank" for cell in configuration["cell"])
    study_decks = {"benches/clock.sp", "benches/clock_ac.sp", "benches/clock_topup.sp", "benches/clock_topup_npn.sp", "benches/clock_lowbias.sp"}
    assert all(bench.get("deck") not in study_decks for bench in configuration["bench"])


def test_reader_takes_the_tank():
    from adiabatic import spice_reader

    netlist = spice_reader.read(CELL)["power_clock_tank"]
    models = sorted({device.model for device in netlist.devices})
    print(netlist.ports, models)
    assert netlist.ports == ["PHI", "VDD", "VSS"]
    assert models == ["cap_cmim", "npn13G2", "rhigh", "rppd", "sg13_lv_nmos"]
