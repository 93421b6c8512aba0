# Golden schematic of the whole driver bit

import tomllib
from pathlib import Path

from adiabatic import spice_reader

ROOT = Path(__file__).resolve().parents[1]
PORTS = ["D", "CLK", "PHI1", "PHI2", "PHI3", "PHI4", "OUT", "OUTB", "VDD", "VSS"]


def schematic_files():
    """The schematic files of the driver configuration, in the order of its cells."""
    with open(ROOT / "signoff" / "driver.toml", "rb") as handle:
        config = tomllib.load(handle)
    files = []
    for cell in config["cell"]:
        listed = cell.get("schematic", config["library"]["schematic"].replace("{cell}", cell["name"]))
        for name in [listed] if isinstance(listed, str) else listed:
            if name not in files:
                files.append(name)
    return files


def driver():
    files = schematic_files()
    print("reading", files)
    return spice_reader.read(*(ROOT / name for name in files))


def test_driver_bit_reads_whole():
    netlists = driver()
    for name in ("adiabatic_driver", "driver_bit"):
        print(name, netlists[name].ports)
        assert netlists[name].ports == PORTS
    models = {device.model for device in netlists["driver_bit"].devices}
    assert models == {"adiabatic_driver", "load_bank"}


def test_stages_take_their_phases_and_neighbours():
    netlists = driver()
    instances = {device.name: device.nets for device in netlists["adiabatic_driver"].devices}
    for name, nets in sorted(instances.items()):
        print(name, nets)

    # Check phase, rails, charge gates and discharge gates of each stage (PHI OT OF CT CF DT DF VDD VSS)
    assert instances["XS1"] == ["PHI1", "OT1", "OF1", "Q", "QB", "OT2", "OF2", "VDD", "VSS"]
    assert instances["XS2"] == ["PHI2", "OT2", "OF2", "OT1", "OF1", "OUT", "OUTB", "VDD", "VSS"]
    assert instances["XS3"] == ["PHI3", "OUT", "OUTB", "OT2", "OF2", "R", "RB", "VDD", "VSS"]
    assert instances["XCMOS"] == ["D", "CLK", "Q", "QB", "R", "RB", "VDD", "VSS"]


def test_phi4_only_passes_through():
    netlists = driver()
    users = [device.name for device in netlists["adiabatic_driver"].devices if "PHI4" in device.nets]
    print("PHI4 used by", users)
    assert users == []
