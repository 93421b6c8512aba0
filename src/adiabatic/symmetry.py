# Rail symmetry of dual-rail stages

import math
import sys

from .spice_reader import SpiceError, read, value

RAIL_PAIRS = (("OT", "OF"), ("CT", "CF"), ("DT", "DF"))
SUFFIXES = {"_T": "T", "_F": "F"}


def mirror_map(pairs):
    """Map each rail net to its partner, lower case, so that mapping twice gives the net back."""
    mirror = {}
    for true_net, false_net in pairs:
        for net, partner in ((true_net, false_net), (false_net, true_net)):
            if net.lower() in mirror:
                raise ValueError(f"rail net {net} appears in more than one pair")
            mirror[net.lower()] = partner.lower()
    return mirror


def sizes(device):
    """The size parameters of a device by lower-case key, as written and in SI units."""
    return {key.lower(): (str(text), value(str(text))) for key, text in device.params.items()}


def split_name(device):
    suffix = device.name[-2:].upper()
    if suffix not in SUFFIXES:
        return None, None
    return device.name[:-2].lower(), SUFFIXES[suffix]


def mirror_faults(netlist, pairs=RAIL_PAIRS):
    """Every difference between the F half of a stage and the T half with its rails exchanged; empty when symmetric."""
    mirror = mirror_map(pairs)
    faults = []
    if not netlist.devices:
        return [f"{netlist.name} has no devices"]

    # Sort the devices into pairs
    halves = {}
    for device in netlist.devices:
        stem, rail = split_name(device)
        if stem is None:
            faults.append(f"{device.name} has no _T or _F suffix")
            continue
        other = halves.setdefault(stem, {}).get(rail)
        if other:
            faults.append(f"{other.name} and {device.name} both claim the {rail} half")
            continue
        halves[stem][rail] = device

    # Compare each pair
    for half in halves.values():
        true_device, false_device = half.get("T"), half.get("F")
        if false_device is None:
            faults.append(f"{true_device.name} has no partner {true_device.name[:-2]}_F")
            continue
        if true_device is None:
            faults.append(f"{false_device.name} has no partner {false_device.name[:-2]}_T")
            continue
        faults += pair_faults(true_device, false_device, mirror)
    return faults


def pair_faults(true_device, false_device, mirror):
    names = f"{true_device.name}/{false_device.name}"
    if true_device.model.lower() != false_device.model.lower():
        return [f"{names}: model {true_device.model} differs from {false_device.model}"]
    faults = []

    # Compare the nets pin by pin
    if len(true_device.nets) != len(false_device.nets):
        faults.append(f"{names}: {len(true_device.nets)} nets differ from {len(false_device.nets)}")
    for pin, (true_net, false_net) in enumerate(zip(true_device.nets, false_device.nets), 1):
        expected = mirror.get(true_net.lower(), true_net.lower())
        if false_net.lower() != expected:
            faults.append(f"{names}: pin {pin} of {false_device.name} is on {false_net}, "
                          f"but {true_device.name} on {true_net} asks for {expected.upper()}")

    # Compare the sizes by value
    true_sizes, false_sizes = sizes(true_device), sizes(false_device)
    for key in sorted(true_sizes.keys() | false_sizes.keys()):
        if key not in true_sizes or key not in false_sizes:
            holder = true_device if key in true_sizes else false_device
            faults.append(f"{names}: only {holder.name} sets {key}")
        elif not math.isclose(true_sizes[key][1], false_sizes[key][1], rel_tol=1e-9):
            faults.append(f"{names}: {key}={true_sizes[key][0]} of {true_device.name} differs from "
                          f"{key}={false_sizes[key][0]} of {false_device.name}")
    return faults


def check(netlist, pairs=RAIL_PAIRS):
    faults = mirror_faults(netlist, pairs)
    if faults:
        raise ValueError(f"{netlist.name} is not rail-symmetric:\n  " + "\n  ".join(faults))


def main(arguments):
    if not arguments:
        print("usage: python -m adiabatic.symmetry FILE...", file=sys.stderr)
        return 2

    # Read every file, refusing anything unreadable
    try:
        netlists = read(*arguments)
    except (SpiceError, OSError, UnicodeDecodeError) as error:
        print(f"unreadable: {error}", file=sys.stderr)
        return 2
    if not netlists:
        print(f"unreadable: no subcircuit in {' '.join(arguments)}", file=sys.stderr)
        return 2

    # Check each subcircuit
    status = 0
    for name, netlist in netlists.items():
        faults = mirror_faults(netlist)
        verdict = "symmetric" if not faults else f"{len(faults)} difference{'s' if len(faults) > 1 else ''}"
        print(f"{name}: {verdict}")
        for fault in faults:
            print(f"  {fault}")
        if faults:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
