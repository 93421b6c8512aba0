# Reader for the golden schematics

import re

from sg13layout.cell import Device, Netlist
from sg13layout.spice import SpiceError, statements, value

# Kit devices and their pin counts
KIT_MODELS = {"sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "cap_cmim": 2, "npn13G2": 4, "rhigh": 3, "rppd": 3}

NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
PARAM = re.compile(r"([A-Za-z_][A-Za-z0-9_]*)=([^=]+)")


def read(*paths):
    """Read the subcircuits of one or more files, in order, and return them by name as Netlist objects.

    An instance may use a kit device or a subcircuit defined earlier in the same call. Names are matched
    without regard to case, as SPICE does, and kept as written.
    """
    found = {}
    known = {model.lower(): pins for model, pins in KIT_MODELS.items()}
    for path in paths:
        current = None
        for number, text in statements(path):
            where = f"{path}:{number}"
            words = text.split()
            keyword = words[0].lower()

            if keyword == ".subckt":
                if current:
                    raise SpiceError(f"{where}: .subckt inside .subckt {current.name}")
                if len(words) < 2 or not all(NAME.fullmatch(word) for word in words[1:]):
                    raise SpiceError(f"{where}: garbled .subckt line: {text}")
                if words[1].lower() in known:
                    raise SpiceError(f"{where}: {words[1]} is already a kit device or a subcircuit")
                if len({port.lower() for port in words[2:]}) != len(words) - 2:
                    raise SpiceError(f"{where}: .subckt {words[1]} lists a port twice")
                current, start, instances = Netlist(words[1], words[2:]), number, set()

            elif keyword == ".ends":
                if current is None:
                    raise SpiceError(f"{where}: .ends with no .subckt open")
                if len(words) > 2 or (len(words) == 2 and words[1].lower() != current.name.lower()):
                    raise SpiceError(f"{where}: '{text}' does not close .subckt {current.name}")
                found[current.name] = current
                known[current.name.lower()] = len(current.ports)
                current = None

            elif keyword.startswith("."):
                raise SpiceError(f"{where}: unknown command {words[0]}")
            elif current is None:
                raise SpiceError(f"{where}: line outside a .subckt: {text}")
            elif keyword.startswith("x") and len(keyword) > 1:
                instance(current, words, known, instances, where)
            else:
                raise SpiceError(f"{where}: garbled line, only X instances are read: {text}")

        if current:
            raise SpiceError(f"{path}:{start}: .subckt {current.name} has no .ends")
    return found


def instance(netlist, words, known, instances, where):
    name, positional, params = words[0], [], {}
    for word in words[1:]:
        if "=" not in word:
            if params:
                raise SpiceError(f"{where}: {name} has '{word}' after its parameters")
            positional.append(word)
            continue
        match = PARAM.fullmatch(word)
        if not match:
            raise SpiceError(f"{where}: {name} has a bad parameter '{word}'")
        key, text = match.groups()

        # Refuse m= because the project repeats an instance instead
        if key.lower() == "m":
            raise SpiceError(f"{where}: {name} carries {word}; repeat the instance instead of m=")
        try:
            value(text)
        except ValueError:
            raise SpiceError(f"{where}: {name} has a bad parameter '{word}'") from None
        if key.lower() in {other.lower() for other in params}:
            raise SpiceError(f"{where}: {name} sets {key} twice")
        params[key] = text

    if len(positional) < 2:
        raise SpiceError(f"{where}: {name} has no model")
    *nets, model = positional
    pins = known.get(model.lower())
    if pins is None:
        raise SpiceError(f"{where}: {name} uses the unknown device model {model}")
    if len(nets) != pins:
        raise SpiceError(f"{where}: {name} connects {len(nets)} nets, but {model} has {pins} pins")
    if name.lower() in instances:
        raise SpiceError(f"{where}: instance {name} appears twice in {netlist.name}")
    instances.add(name.lower())
    netlist.devices.append(Device(name, model, nets, params))


def flatten(netlists, name, separator="_"):
    """The subcircuit with every instance of another subcircuit replaced by its kit devices, as one Netlist.

    A device inside an instance takes the instance path as a prefix (XINPUT_XMASTER_XN), and so does a net that
    is not a port of the instance (XINPUT_M). The ports of the top subcircuit and the nets they reach keep their names.
    """
    by_name = {key.lower(): netlist for key, netlist in netlists.items()}
    top = by_name.get(name.lower())
    if top is None:
        raise SpiceError(f"no subcircuit {name} to flatten")
    flat = Netlist(top.name, list(top.ports))

    def expand(netlist, prefix, mapping, path):
        for device in netlist.devices:
            nets = []
            for net in device.nets:
                nets.append(mapping.get(net, prefix + net))
            child = by_name.get(device.model.lower())
            if child is None:
                flat.devices.append(Device(prefix + device.name, device.model, nets, dict(device.params)))
                continue
            if child.name.lower() in path:
                raise SpiceError(f"{name}: subcircuit {child.name} instances itself")
            if device.params:
                raise SpiceError(f"{name}: {prefix}{device.name} passes parameters to {child.name}, which the flattener does not take")
            inner = dict(zip(child.ports, nets))
            expand(child, f"{prefix}{device.name}{separator}", inner, path | {child.name.lower()})

    expand(top, "", {port: port for port in top.ports}, {top.name.lower()})
    names = [device.name.lower() for device in flat.devices]
    if len(set(names)) != len(names):
        raise SpiceError(f"{name}: flattened device names repeat")
    return flat
