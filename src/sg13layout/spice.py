# SPICE netlists of the cells

import re
from decimal import Decimal
from pathlib import Path

NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")
SCALE = {"t": "1e12", "g": "1e9", "meg": "1e6", "k": "1e3", "m": "1e-3", "u": "1e-6", "n": "1e-9", "p": "1e-12", "f": "1e-15"}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?", re.IGNORECASE)


class SpiceError(ValueError):
    pass


def value(text):
    """A SPICE number in SI units: 4u gives 4e-6, 130n and 0.13u give 1.3e-7, 2 gives 2.0.

    Only the scale suffixes t g meg k m u n p f are taken, in either case; a unit after them (4uF) is refused.
    """
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise ValueError(f"'{text}' is no SPICE number")
    number, suffix = match.groups()
    scale = Decimal(SCALE[suffix.lower()]) if suffix else 1
    return float(Decimal(number) * scale)


def statements(path):
    """Yield the line number and text of every statement, continuation lines joined."""
    current = None
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if current is None:
                raise SpiceError(f"{path}:{number}: continuation line with no statement before it")
            current[1] += " " + text[1:]
            continue
        if current:
            yield tuple(current)
        current = [number, text]
    if current:
        yield tuple(current)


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
