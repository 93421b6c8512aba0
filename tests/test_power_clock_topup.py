# Top-up power-clock tank schematic

import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CELL = ROOT / "cells" / "power_clock_topup.spice"
GATES = ROOT / "cells" / "cmos_gates.spice"
KIT = {"sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "rhigh": 3, "rppd": 3, "cap_cmim": 2}


def subcircuits(text):
    """Each subcircuit's ports and instance lines, as {name: (ports, [(instance, nets, model, parameters)])}."""
    found, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = words[1]
            found[current] = (words[2:], [])
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None:
            nets = [word for word in words[1:] if "=" not in word]
            found[current][1].append((words[0], nets[:-1], nets[-1], [word for word in words[1:] if "=" in word]))
    return found


def test_topup_uses_kit_devices_and_own_gates_only():
    own = subcircuits(CELL.read_text())
    gates = subcircuits(GATES.read_text())
    for name, (ports, lines) in own.items():
        print(f"{name}: {len(lines)} instances")
        for instance, nets, model, parameters in lines:
            assert instance.upper().startswith("X"), f"{name}.{instance} is an ideal element"
            assert not any(word.lower().startswith("m=") for word in parameters), f"{name}.{instance} has m="
            if model in KIT:
                assert len(nets) == KIT[model], f"{name}.{instance} has {len(nets)} pins"
            else:
                known = own.get(model) or gates.get(model)
                assert known, f"{name}.{instance} uses {model}"
                assert len(nets) == len(known[0]), f"{name}.{instance} has {len(nets)} pins"


def test_switch_pulses_share_one_delay_line():
    window = subcircuits(CELL.read_text())["clock_window"][1]
    models = [model for _, _, model, _ in window]
    print(models)
    assert models.count("clock_delay_inv") % 2 == 1
    assert "cmos_nor2" in models and "clock_nand2" in models


def test_ports_match_the_configuration():
    with open(ROOT / "signoff" / "clock_study.toml", "rb") as handle:
        configuration = tomllib.load(handle)
    entry = next(cell for cell in configuration["cell"] if cell["name"] == "power_clock_topup")
    ports = subcircuits(CELL.read_text())["power_clock_topup"][0]
    print(ports)
    assert ports == entry["ports"].split()
    assert {"clock_topup", "clock_topup_npn"} <= {bench["name"] for bench in configuration["bench"]}


def test_reader_takes_the_topup():
    from adiabatic import spice_reader

    netlist = spice_reader.read(GATES, CELL)["power_clock_topup"]
    print(netlist.ports, sorted({device.model for device in netlist.devices}))
    assert netlist.ports == ["PHI", "CLK", "VDD", "VSS"]
