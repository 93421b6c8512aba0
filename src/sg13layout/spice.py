# SPICE writer for cell netlists

import re

NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")


def format_value(value):
    """Write a size in the units that the kit's models take."""
    if isinstance(value, str):
        return value
    return f"{value:.6g}"


def subcircuit(netlist, title=None):
    """Return the .subckt text of a netlist; each device becomes an X line."""
    for name in [netlist.name, *netlist.ports]:
        if not NAME.match(name):
            raise ValueError(f"{netlist.name}: '{name}' is no valid SPICE name")
    lines = [f"* {title or netlist.name}", f".subckt {netlist.name} {' '.join(netlist.ports)}"]
    written = set()
    for device in netlist.devices:
        if any(key.lower() == "m" for key in device.params):
            raise ValueError(f"{netlist.name}: device {device.name} carries m=; repeat the device instead")
        name = device.name if device.name[0] in "xX" else "X" + device.name

        # Refuse names that clash once the X is added, as SPICE ignores case
        if name.lower() in written:
            raise ValueError(f"{netlist.name}: device {device.name} is written as {name} twice")
        written.add(name.lower())
        params = " ".join(f"{key}={format_value(value)}" for key, value in device.params.items())
        lines.append(f"{name} {' '.join(device.nets)} {device.model} {params}".rstrip())
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def write(path, netlist, title=None):
    with open(path, "w") as handle:
        handle.write(subcircuit(netlist, title))
