# Rail symmetry of the last stage

import copy
import itertools
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from adiabatic import spice_reader, symmetry

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
FAULT = Path(__file__).resolve().parent / "faults" / "stage3_charge_rewired.patch"


def stage3(folder=ROOT / "cells"):
    return spice_reader.read(folder / "stage3.spice")["stage3"]


def test_clean_stage3_is_symmetric():
    netlist = stage3()
    print("comparing the F half of the clean stage3 with its mirrored T half")
    assert symmetry.mirror_faults(netlist) == []
    symmetry.check(netlist)


def test_rail_pairs_are_a_parameter():
    print("checking the clean stage3 with only OT/OF exchanged")
    faults = symmetry.mirror_faults(stage3(), pairs=[("OT", "OF")])
    print("\n".join(faults))
    assert len(faults) == 2
    assert "pin 2 of XNC_F is on CF, but XNC_T on CT asks for CT" in faults[0]


def test_rewired_charge_nmos_is_caught(tmp_path):
    patch = shutil.which("patch")
    if patch is None:
        pytest.fail("patch is not installed, so the planted fault cannot be applied")

    # Plant the fault in a copy
    shutil.copytree(ROOT / "cells", tmp_path / "cells")
    print(f"applying {FAULT.name} in {tmp_path}")
    result = subprocess.run([patch, "-p1", "--batch", "--forward", "--fuzz=0", "-i", str(FAULT)],
                            cwd=tmp_path, capture_output=True, text=True)
    print(result.stdout + result.stderr)
    if result.returncode:
        pytest.fail(f"{FAULT.name} does not apply (patch returned {result.returncode})")

    # Check the rewiring and its verdict
    netlist = stage3(tmp_path / "cells")
    rewired = next(device for device in netlist.devices if device.name == "XNC_F")
    print("XNC_F now on", rewired.nets)
    assert rewired.nets == ["PHI", "CF", "DF", "VSS"]
    with pytest.raises(ValueError) as refusal:
        symmetry.check(netlist)
    print(refusal.value)
    assert "pin 3 of XNC_F is on DF" in str(refusal.value)


@pytest.mark.parametrize(
    "case, subcircuit, phrase",
    [
        ("symmetry_size", "true_bigger", "w=8u of XN_T differs from w=4u of XN_F"),
        ("symmetry_size", "false_bigger", "w=4u of XN_T differs from w=8u of XN_F"),
        ("symmetry_unpaired", "unpaired_true", "XK_T has no partner XK_F"),
        ("symmetry_unpaired", "unpaired_false", "XK_F has no partner XK_T"),
        ("symmetry_no_suffix", "no_suffix", "XTIE has no _T or _F suffix"),
        ("symmetry_model", "model", "model sg13_lv_pmos differs from sg13_lv_nmos"),
    ],
)
def test_asymmetric_case(case, subcircuit, phrase):
    netlist = spice_reader.read(CASES / f"{case}.spice")[subcircuit]
    print(f"checking {subcircuit} of {case}.spice")
    with pytest.raises(ValueError) as refusal:
        symmetry.check(netlist)
    print(refusal.value)
    assert str(refusal.value).startswith(f"{subcircuit} is not rail-symmetric")
    assert phrase in str(refusal.value)


def test_sizes_compare_by_value():
    netlist = spice_reader.read(CASES / "symmetry_units.spice")["units"]
    print("comparing w=8u l=0.13u ng=4 with W=8e-6 L=130n NG=4")
    assert symmetry.mirror_faults(netlist) == []


def test_garbled_file_is_refused():
    print("reading garbled_line.spice")
    with pytest.raises(spice_reader.SpiceError, match="garbled line"):
        spice_reader.read(CASES / "garbled_line.spice")


@pytest.mark.parametrize(
    "files, status",
    [
        (["cells/stage3.spice"], 0),
        (["tests/cases/symmetry_units.spice"], 0),
        (["tests/cases/symmetry_size.spice"], 1),
        (["cells/stage3.spice", "tests/cases/symmetry_no_suffix.spice"], 1),
        (["tests/cases/garbled_line.spice"], 2),
        (["cells/stage3.spice", "tests/cases/no_such_file.spice"], 2),
    ],
)
def test_command_line(files, status):
    result = subprocess.run([sys.executable, "-m", "adiabatic.symmetry", *files], cwd=ROOT, capture_output=True, text=True)
    print(f"symmetry {' '.join(files)} returned {result.returncode}")
    print(result.stdout + result.stderr)
    assert result.returncode == status


# Gate swap of design-review finding R1

def size_label(device):
    return tuple(sorted((key.lower(), spice_reader.value(str(text))) for key, text in device.params.items()))


def device_class(device):
    return device.model.lower(), len(device.nets), size_label(device)


def nets_agree(pairs, ports):
    forward, backward = {}, {}
    for device, image in pairs:
        for net, other in zip(device.nets, image.nets):
            net, other = net.lower(), other.lower()
            if (net in ports or other in ports) and net != other:
                return False
            if forward.setdefault(net, other) != other or backward.setdefault(other, net) != net:
                return False
    return True


def isomorphism(first, second):
    """A device mapping that carries one netlist onto the other, or None.

    Devices and nets form a bipartite graph whose edges carry the pin position. Ports keep their names, since with every net
    free the gate swap would only rename CT to DT and match at any widths.
    """
    ports = sorted(port.lower() for port in first.ports)
    if ports != sorted(port.lower() for port in second.ports):
        return None
    if sorted(map(device_class, first.devices)) != sorted(map(device_class, second.devices)):
        return None

    # Try every device permutation within each model and size class
    classes = {}
    for device in second.devices:
        classes.setdefault(device_class(device), []).append(device)
    groups = [[device for device in first.devices if device_class(device) == key] for key in classes]
    for choice in itertools.product(*(itertools.permutations(classes[key]) for key in classes)):
        pairs = [pair for group, images in zip(groups, choice) for pair in zip(group, images)]
        if nets_agree(pairs, set(ports)):
            return {device.name: image.name for device, image in pairs}
    return None


def swap_gates(netlist):
    swapped = copy.deepcopy(netlist)
    devices = {device.name: device for device in swapped.devices}
    for rail in ("T", "F"):
        charge, discharge = devices[f"XNC_{rail}"], devices[f"XND_{rail}"]
        charge.nets[1], discharge.nets[1] = discharge.nets[1], charge.nets[1]
    return swapped


def test_gate_swap_is_isomorphic_only_at_equal_widths():
    clean = stage3()

    # Give the charge nMOS the discharge nMOS size
    equal = copy.deepcopy(clean)
    devices = {device.name: device for device in equal.devices}
    for rail in ("T", "F"):
        devices[f"XNC_{rail}"].params = dict(devices[f"XND_{rail}"].params)
    print("equal sizes:", {name: device.params for name, device in devices.items() if name.startswith("XN")})

    # Compare each schematic with its gate-swapped copy
    mapping = isomorphism(equal, swap_gates(equal))
    print("equal sizes, gate-swapped copy maps by", mapping)
    assert mapping == {"XNC_T": "XND_T", "XNC_F": "XND_F", "XND_T": "XNC_T", "XND_F": "XNC_F",
                       "XPC_T": "XPC_T", "XPC_F": "XPC_F"}
    mapping = isomorphism(clean, swap_gates(clean))
    print("real sizes, gate-swapped copy maps by", mapping)
    assert mapping is None

    # Check that the rail symmetry check cannot see the swap
    print("rail symmetry of the gate-swapped copy:", symmetry.mirror_faults(swap_gates(clean)))
    assert symmetry.mirror_faults(swap_gates(clean)) == []


@pytest.mark.parametrize("name", ["stage1", "stage2"])
def test_gate_swap_of_the_equal_stages_is_isomorphic_as_drawn(name):
    """Stages 1 and 2 draw their charge and discharge nMOS at one width, so the gate swap changes no circuit there."""
    clean = spice_reader.read(ROOT / "cells" / f"{name}.spice")[name]
    mapping = isomorphism(clean, swap_gates(clean))
    print(f"{name}: gate-swapped copy maps by", mapping)
    assert mapping is not None
    assert {mapping[f"XNC_{rail}"] for rail in "TF"} == {"XND_T", "XND_F"}


def test_isomorphism_refuses_a_moved_net():
    """A copy with one drain moved to the other rail is no image of the stage."""
    clean = spice_reader.read(ROOT / "cells" / "stage1.spice")["stage1"]
    moved = copy.deepcopy(clean)
    device = next(device for device in moved.devices if device.name == "XNH_T")
    device.nets[0] = "OF"
    print("XNH_T drain moved to OF:", isomorphism(clean, moved))
    assert isomorphism(clean, moved) is None


def test_every_golden_stage_is_symmetric():
    for path in sorted((ROOT / "cells").glob("stage*.spice")):
        for name, netlist in spice_reader.read(path).items():
            faults = symmetry.mirror_faults(netlist)
            print(f"{name}: {faults or 'symmetric'}")
            assert faults == []
