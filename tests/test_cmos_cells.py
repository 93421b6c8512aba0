# Golden schematics of the CMOS part

import re
from decimal import Decimal
from pathlib import Path

import pytest

from adiabatic import spice_reader
from adiabatic.spice_reader import SpiceError
from sg13layout.cell import Device

ROOT = Path(__file__).resolve().parents[1]

# Leaf cells first, because the reader takes a subcircuit only after its definition
FILES = [ROOT / "cells" / "cmos_gates.spice", ROOT / "cells" / "cmos_control.spice"]
MOS = {"sg13_lv_nmos": "VSS", "sg13_lv_pmos": "VDD"}
SUPPLIES = ("VDD", "VSS")
CONTROL_PORTS = ["D", "CLK", "Q", "QB", "R", "RB", "VDD", "VSS"]
SMALLEST_FINGER = Decimal("0.3e-6")
FINGER_GRID = Decimal("10e-9")


def cells():
    return spice_reader.read(*FILES)


def decimal(text):
    return Decimal(repr(spice_reader.value(text)))


def finger_faults(device):
    """Reasons why a kit MOS device's finger width would break the kit's PCell or the layout."""
    finger = decimal(device.params["w"]) / int(device.params["ng"])
    microns = f"{(finger * Decimal(10) ** 6).normalize():f}"
    faults = []
    if finger < SMALLEST_FINGER:
        faults.append(f"{device.name}: finger of {microns} um is under 0.3 um")
        if finger % FINGER_GRID:
            faults.append(f"{device.name}: finger of {microns} um is off the 10 nm grid")
    return faults


def flat_count(found, name):
    total = 0
    for device in found[name].devices:
        total += 1 if device.model in MOS else flat_count(found, device.model)
    return total


def test_files_read_in_order():
    found = cells()
    print("subcircuits:", ", ".join(found))
    assert "cmos_dff" in found and "cmos_control" in found
    assert list(found).index("cmos_dff") < list(found).index("cmos_control")
    print("devices in cmos_control:", flat_count(found, "cmos_control"))


def test_control_needs_the_gates_first():
    with pytest.raises(SpiceError, match="unknown device model cmos_"):
        spice_reader.read(*reversed(FILES))


def test_no_multiplier_in_the_text():
    for path in FILES:
        print("checking", path.name)
        for number, line in enumerate(path.read_text().splitlines(), 1):
            if line.lstrip().startswith("*"):
                continue
            assert not re.search(r"(?<![\w])m\s*=", line, re.IGNORECASE), f"{path.name}:{number}: {line}"


def test_devices_are_kit_mos_with_their_sizes():
    found = cells()
    for name, netlist in found.items():
        print(f"{name}: {len(netlist.devices)} instances")
        for device in netlist.devices:
            if device.model in MOS:
                assert sorted(key.lower() for key in device.params) == ["l", "ng", "w"], device
                assert int(device.params["ng"]) >= 1
                assert decimal(device.params["l"]) >= Decimal("0.13e-6")
            else:
                assert device.model in found and list(found).index(device.model) < list(found).index(name), device
                assert device.params == {}, device


def test_fingers():
    for name, netlist in cells().items():
        for device in netlist.devices:
            if device.model in MOS:
                faults = finger_faults(device)
                print(name, device.name, device.params, "ok" if not faults else faults)
                assert faults == []


@pytest.mark.parametrize(
    "width, fingers, count",
    [("0.3u", "1", 0), ("2.8u", "2", 0), ("0.15u", "1", 1), ("0.155u", "1", 2), ("1u", "4", 1)],
)
def test_finger_check_catches_narrow_fingers(width, fingers, count):
    device = Device("XTEST", "sg13_lv_nmos", ["D", "G", "S", "VSS"], {"w": width, "l": "0.13u", "ng": fingers})
    faults = finger_faults(device)
    print(width, fingers, faults)
    assert len(faults) == count


def test_bodies_and_supplies():
    found = cells()
    for name, netlist in found.items():
        assert all(port in netlist.ports for port in SUPPLIES), f"{name} lacks VDD or VSS"
        for device in netlist.devices:
            if device.model in MOS:
                assert device.nets[3] == MOS[device.model], f"{name}.{device.name} has its body on {device.nets[3]}"
            else:
                ports = found[device.model].ports
                for supply in SUPPLIES:
                    assert device.nets[ports.index(supply)] == supply, f"{name}.{device.name} takes {supply} from elsewhere"
        print(name, "bodies and supplies ok")


def test_control_ports():
    control = cells()["cmos_control"]
    print("cmos_control ports:", control.ports)
    assert control.ports == CONTROL_PORTS
