# Wiring of the CMOS nets in an extracted netlist

import argparse
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .spice_reader import KIT_MODELS, SpiceError, flatten, read, statements, value

ROOT = Path(__file__).resolve().parents[2]
CONFIG = ROOT / "signoff" / "driver.toml"
COMMAND = "python -m adiabatic.wiring"

CMOS_CELL = "cmos_control"
SUPPLIES = ("VDD", "VSS")
PIECE = "__"
KIT_PINS = {model.lower(): pins for model, pins in KIT_MODELS.items()}

CLOCKS = ("CLK", "CLKB", "CLKD")
PULSE_CHAIN = ("LATE1", "LATE2", "LATE", "PULSE", "R_MERGE", "RB_MERGE", "R_START1", "R_START2", "RB_START1", "RB_START2")
RESETS = ("R", "RB")


@dataclass(frozen=True)
class Budget:
    figure: str
    about: str
    limit_ff: float
    nets: tuple = None       # names in cmos_control; None holds every CMOS net
    total: bool = False      # the sum over the nets instead of the worst net


# Budgets after extraction, net names as in cmos_control
BUDGETS = (
    Budget("wiring_worst_switching_ff", "each net that switches every period", 8.0, CLOCKS + PULSE_CHAIN + RESETS),
    Budget("wiring_worst_pulse_ff", "each pulse-chain net", 3.0, PULSE_CHAIN),
    Budget("wiring_total_ff", "all CMOS nets together", 120.0, total=True),
)


class WiringError(ValueError):
    pass


@dataclass(frozen=True)
class Verdict:
    budget: Budget
    value_ff: float
    worst: str       # the worst net, or "" for a total
    over: tuple      # the nets past a per-net limit, worst first

    @property
    def met(self):
        return self.value_ff <= self.budget.limit_ff


def base_name(node):
    """The net of a node: the piece suffix NET__... is dropped."""
    return node.split(PIECE, 1)[0]


def read_extracted(path):
    """The cell name, the nodes named on any line, and the resistors and capacitors of a flat netlist.

    A resistor or capacitor is (name, node, node, farad or ohm). Anything but one .subckt holding X devices of the
    kit, two-node R and C lines and their values is refused with a WiringError.
    """
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"{path}: no such netlist")
    cell, nodes, resistors, capacitors = None, set(), [], []
    closed = False
    try:
        lines = list(statements(path))
    except (SpiceError, OSError, UnicodeDecodeError) as error:
        raise WiringError(f"{path}: unreadable: {error}") from None

    for number, text in lines:
        where = f"{path}:{number}"
        words = text.split()
        keyword = words[0].lower()

        if keyword == ".subckt":
            if cell is not None:
                raise WiringError(f"{where}: a second .subckt; the netlist must be flat")
            if len(words) < 2:
                raise WiringError(f"{where}: .subckt without a name")
            cell = words[1]
            nodes.update(words[2:])
            continue
        if keyword == ".ends":
            if cell is None or closed:
                raise WiringError(f"{where}: .ends with no .subckt open")
            closed = True
            continue
        if keyword == ".end":
            continue
        if cell is None or closed:
            raise WiringError(f"{where}: line outside the .subckt: {text}")

        if keyword[0] in "rc":
            if len(words) != 4:
                raise WiringError(f"{where}: unparsed line, an R or C needs two nodes and a value: {text}")
            name, first, second, written = words
            try:
                number_value = value(written)
            except ValueError:
                raise WiringError(f"{where}: {name} has the garbled value '{written}'") from None
            if not math.isfinite(number_value) or number_value < 0:
                raise WiringError(f"{where}: {name} has the value '{written}', which is no wiring")
            nodes.update((first, second))
            (resistors if keyword[0] == "r" else capacitors).append((name, first, second, number_value))
        elif keyword[0] == "x":
            first_parameter = next((index for index, word in enumerate(words) if "=" in word), len(words))
            positional = words[1:first_parameter]
            if len(positional) < 2 or any("=" not in word for word in words[first_parameter:]):
                raise WiringError(f"{where}: unparsed device line: {text}")
            *terminals, model = positional
            if KIT_PINS.get(model.lower()) != len(terminals):
                raise WiringError(f"{where}: {words[0]} is no kit device with {len(terminals)} pins: {model}")
            nodes.update(terminals)
        else:
            raise WiringError(f"{where}: unparsed line: {text}")

    if cell is None:
        raise WiringError(f"{path}: no .subckt")
    if not closed:
        raise WiringError(f"{path}: .subckt {cell} has no .ends")
    return cell, nodes, resistors, capacitors


def schematic_files(cell, config=CONFIG):
    """The schematic files of a cell and of the cells listed before it in its configuration, in that order.

    A cell's own list may leave out the files of its subcells (driver_bit names only its own), which signoff
    then takes from the other cells, so the files of every earlier cell are read as well.
    """
    config = Path(config)
    try:
        settings = tomllib.loads(config.read_text())
        library = settings["library"]
        cells = library["cells"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise WiringError(f"{config}: unreadable: {error}") from None
    if cell not in cells:
        raise WiringError(f"{config}: no cell {cell}")

    entries = {entry.get("name"): entry for entry in settings.get("cell", [])}
    files = []
    for name in cells[:cells.index(cell) + 1]:
        listed = entries.get(name, {}).get("schematic", library.get("schematic"))
        if listed is None:
            raise WiringError(f"{config}: no schematic for {name}")
        for file in [listed] if isinstance(listed, str) else listed:
            path = config.parent.parent / file.format(cell=name)
            if path not in files:
                files.append(path)
    return files


def cmos_nets(cell, files):
    """Every net of the cell's schematic, and its CMOS nets as {name in cmos_control: name in the cell}.

    The cell must be cmos_control or hold exactly one instance of it. A net inside the instance takes the
    instance path as a prefix (XCMOS_CLKB), as the flattened schematic and the extracted netlist name it.
    """
    try:
        netlists = read(*files)
        flat = flatten(netlists, cell)
        inner = flatten(netlists, CMOS_CELL)
    except (SpiceError, OSError) as error:
        raise WiringError(f"schematic of {cell}: {error}") from None
    by_name = {name.lower(): netlist for name, netlist in netlists.items()}

    # Find each instance path of cmos_control with the nets on its ports
    found = []

    def walk(netlist, prefix, mapping):
        for device in netlist.devices:
            child = by_name.get(device.model.lower())
            if child is None:
                continue
            nets = [mapping.get(net, prefix + net) for net in device.nets]
            ports = dict(zip(child.ports, nets))
            if child.name.lower() == CMOS_CELL:
                found.append((f"{prefix}{device.name}_", ports))
            else:
                walk(child, f"{prefix}{device.name}_", ports)

    top = by_name[cell.lower()]
    if top.name.lower() == CMOS_CELL:
        found.append(("", {port: port for port in top.ports}))
    else:
        walk(top, "", {port: port for port in top.ports})
    if len(found) != 1:
        raise WiringError(f"schematic of {cell}: {len(found)} instances of {CMOS_CELL}, not one")
    prefix, ports = found[0]

    supplies = {name.lower() for name in SUPPLIES}
    mapping = {}
    for net in inner.nets():
        if net.lower() in supplies:
            continue
        mapping[net] = ports.get(net, prefix + net)
    return flat.nets(), mapping


def net_wiring(path, cell=None, config=CONFIG):
    """The wiring of every CMOS net in fF, as {name in cmos_control: (name in the cell, fF)}, and the cell's name.

    Pieces NET__... of a net are merged, a capacitor counts on each of its nets (once where both ends sit on
    one net), and every node must belong to a net of the cell's schematic.
    """
    found_cell, nodes, resistors, capacitors = read_extracted(path)
    if cell is not None and cell.lower() != found_cell.lower():
        raise WiringError(f"{path}: holds {found_cell}, not {cell}")
    schematic_nets, mapping = cmos_nets(found_cell, schematic_files(found_cell, config))

    # Name every node by its schematic net
    known = {net.lower(): net for net in schematic_nets}
    net_of = {}
    for node in nodes:
        net = known.get(base_name(node).lower())
        if net is None:
            raise WiringError(f"{path}: node {node} belongs to no net of the schematic of {found_cell}")
        net_of[node] = net

    # Check that each resistor joins pieces of one net
    for name, first, second, _ in resistors:
        if net_of[first] != net_of[second]:
            raise WiringError(f"{path}: resistor {name} joins {net_of[first]} and {net_of[second]}")

    # Add each capacitor to its nets
    wiring = {}
    for name, first, second, farad in capacitors:
        for net in {net_of[first], net_of[second]}:
            wiring[net] = wiring.get(net, 0.0) + farad * 1e15

    present = set(net_of.values())
    absent = [net for net in mapping.values() if net not in present]
    if absent:
        raise WiringError(f"{path}: CMOS nets absent: {' '.join(absent)}")
    return {inner: (outer, wiring.get(outer, 0.0)) for inner, outer in mapping.items()}, found_cell


def judge(wiring, budgets=BUDGETS):
    """A Verdict for each budget; a budgeted net missing from wiring is refused."""
    verdicts = []
    for budget in budgets:
        names = budget.nets if budget.nets is not None else tuple(wiring)
        missing = [name for name in names if name not in wiring]
        if missing:
            raise WiringError(f"budget '{budget.about}' names nets that are absent: {' '.join(missing)}")
        if budget.total:
            verdicts.append(Verdict(budget, sum(wiring[name][1] for name in names), "", ()))
            continue
        ranked = sorted(names, key=lambda name: (-wiring[name][1], name))
        over = tuple(wiring[name][0] for name in ranked if wiring[name][1] > budget.limit_ff)
        verdicts.append(Verdict(budget, wiring[ranked[0]][1], wiring[ranked[0]][0], over))
    return verdicts


def report(wiring, cell, verdicts):
    """The lines printed: the nets largest first, the total, each budget's verdict and the figures."""
    lines = [f"wiring of the {len(wiring)} CMOS nets of {cell}, fF, coupling counted on both nets"]
    ranked = sorted(wiring.values(), key=lambda item: (-item[1], item[0]))
    width = max(len(name) for name, _ in ranked)
    lines += [f"  {name:<{width}} {farad:9.3f}" for name, farad in ranked]
    lines.append(f"  {'total':<{width}} {sum(farad for _, farad in ranked):9.3f}")

    for verdict in verdicts:
        budget = verdict.budget
        state = "met" if verdict.met else "MISSED"
        where = f" on {verdict.worst}" if verdict.worst else ""
        count = len(verdict.over)
        detail = f", {count} net{'s' if count > 1 else ''} over" if count else ""
        lines.append(f"budget {budget.about}, at most {budget.limit_ff:g} fF: {verdict.value_ff:.3f} fF{where}{detail}, {state}")
    lines += [f"{verdict.budget.figure} = {verdict.value_ff:.9g}" for verdict in verdicts]
    return lines


def main(arguments=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="print the wiring of each CMOS net of an extracted netlist against its budget")
    parser.add_argument("netlist", help="extracted netlist, flat, as signoff extract writes it")
    parser.add_argument("--cell", help="the cell that the netlist must hold (default: its .subckt)")
    parser.add_argument("--config", default=str(CONFIG), help="signoff configuration that names the cell's schematic")
    options = parser.parse_args(arguments)

    try:
        wiring, cell = net_wiring(options.netlist, options.cell, options.config)
        verdicts = judge(wiring)
    except WiringError as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 1

    # Print figures and exit 0 on a clean read, so that the rows judge a miss
    print(f"read {options.netlist}")
    for line in report(wiring, cell, verdicts):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
