# Wiring of the CMOS nets and the rail pairs in an extracted netlist

import argparse
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .spice_reader import KIT_MODELS, SpiceError, flatten, read, statements, value
from .symmetry import RAIL_PAIRS as STAGE_PAIRS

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

# Pairs of rails, net names as in each cell that has them
PAIRS = {
    "adiabatic_driver": (("OT1", "OF1"), ("OT2", "OF2"), ("OUT", "OUTB"), ("Q", "QB"), ("R", "RB")),
    "stage1": STAGE_PAIRS,
    "stage2": STAGE_PAIRS,
    "stage3": STAGE_PAIRS,
    "cmos_control": (("Q", "QB"), ("R", "RB")),
}
CROSS_FIGURE = "pair_worst_cross_ff"
CROSS_SHOWN = 5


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
PAIR_BUDGET = Budget("pair_worst_diff_ff", "each pair of rails", 0.5)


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
    """The cell name, its ports, the nodes named on device, R and C lines, and the resistors and capacitors of a flat netlist.

    A resistor or capacitor is (name, node, node, farad or ohm). Anything but one .subckt holding X devices of the
    kit, two-node R and C lines and their values is refused with a WiringError.
    """
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"{path}: no such netlist")
    cell, ports, nodes, resistors, capacitors = None, [], set(), [], []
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
            ports = words[2:]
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
    return cell, ports, nodes, resistors, capacitors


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


def schematic(cell, files):
    """The subcircuits of the files by name, and the cell flattened."""
    try:
        netlists = read(*files)
        flat = flatten(netlists, cell)
    except (SpiceError, OSError) as error:
        raise WiringError(f"schematic of {cell}: {error}") from None
    return netlists, flat


def placements(netlists, cell, targets):
    """Each outermost instance path of a cell named in targets, as (its cell, prefix, {port: net in cell}).

    The cell itself is the only placement when it is named in targets. A net inside an instance takes the
    instance path as a prefix (XCMOS_CLKB), as the flattened schematic and the extracted netlist name it.
    """
    by_name = {name.lower(): netlist for name, netlist in netlists.items()}
    wanted = {name.lower() for name in targets}
    top = by_name[cell.lower()]
    if top.name.lower() in wanted:
        return [(top.name, "", {port: port for port in top.ports})]

    found = []

    def walk(netlist, prefix, mapping):
        for device in netlist.devices:
            child = by_name.get(device.model.lower())
            if child is None:
                continue
            nets = [mapping.get(net, prefix + net) for net in device.nets]
            ports = dict(zip(child.ports, nets))
            if child.name.lower() in wanted:
                found.append((child.name, f"{prefix}{device.name}_", ports))
            else:
                walk(child, f"{prefix}{device.name}_", ports)

    walk(top, "", {port: port for port in top.ports})
    return found


def cmos_nets(cell, files):
    """Every net of the cell's schematic, and its CMOS nets as {name in cmos_control: name in the cell}.

    The cell must be cmos_control or hold exactly one instance of it.
    """
    netlists, flat = schematic(cell, files)
    try:
        inner = flatten(netlists, CMOS_CELL)
    except SpiceError as error:
        raise WiringError(f"schematic of {cell}: {error}") from None
    found = placements(netlists, cell, [CMOS_CELL])
    if len(found) != 1:
        raise WiringError(f"schematic of {cell}: {len(found)} instances of {CMOS_CELL}, not one")
    _, prefix, ports = found[0]

    supplies = {name.lower() for name in SUPPLIES}
    mapping = {}
    for net in inner.nets():
        if net.lower() in supplies:
            continue
        mapping[net] = ports.get(net, prefix + net)
    return flat.nets(), mapping


def rail_pairs(cell, files):
    """The pairs of rails of the cell in its own net names, as ((first, second), ...).

    They are the pairs of the one outermost cell of PAIRS that the cell is or holds, so driver_bit takes those of
    its adiabatic_driver (XDRIVER_OT1 and XDRIVER_OF1). A cell that holds none has no pairs.
    """
    netlists, flat = schematic(cell, files)
    found = placements(netlists, cell, PAIRS)
    if not found:
        return ()
    if len(found) > 1:
        names = " ".join(sorted({home for home, _, _ in found}))
        raise WiringError(f"schematic of {cell}: {len(found)} instances of cells with rail pairs ({names}), not one")
    home, prefix, ports = found[0]

    # Name each rail in the cell, whatever the case of the ports
    known = {net.lower(): net for net in flat.nets()}
    by_port = {port.lower(): net for port, net in ports.items()}
    pairs = []
    for rails in PAIRS[home.lower()]:
        names = []
        for rail in rails:
            outer = by_port.get(rail.lower(), prefix + rail)
            if outer.lower() not in known:
                raise WiringError(f"schematic of {cell}: no net {outer} for the rail {rail} of {home}")
            names.append(known[outer.lower()])
        pairs.append(tuple(names))

    rails = [rail for pair in pairs for rail in pair]
    if len(set(rails)) != len(rails):
        raise WiringError(f"schematic of {cell}: two rails of its pairs are one net: {' '.join(rails)}")
    return tuple(pairs)


@dataclass(frozen=True)
class Wiring:
    path: Path
    cell: str
    files: tuple
    present: frozenset    # nets named on a device, R or C line
    total: dict           # fF on each net, coupling counted on both nets
    between: dict         # fF between two nets, keyed by the sorted names; a net with itself holds its own capacitors

    def coupling(self, first, second):
        return self.between.get(tuple(sorted((first, second))), 0.0)


def read_wiring(path, cell=None, config=CONFIG):
    """The wiring of every net of an extracted netlist in fF, with the coupling between each two nets.

    Pieces NET__... of a net are merged, a capacitor counts on each of its nets (once where both ends sit on
    one net), and every node must belong to a net of the cell's schematic.
    """
    found_cell, ports, nodes, resistors, capacitors = read_extracted(path)
    if cell is not None and cell.lower() != found_cell.lower():
        raise WiringError(f"{path}: holds {found_cell}, not {cell}")
    files = tuple(schematic_files(found_cell, config))
    _, flat = schematic(found_cell, files)

    # Name every node by its schematic net
    known = {net.lower(): net for net in flat.nets()}
    net_of = {}
    for node in nodes | set(ports):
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
    between = {}
    for name, first, second, farad in capacitors:
        for net in {net_of[first], net_of[second]}:
            wiring[net] = wiring.get(net, 0.0) + farad * 1e15
        key = tuple(sorted((net_of[first], net_of[second])))
        between[key] = between.get(key, 0.0) + farad * 1e15

    present = frozenset(net_of[node] for node in nodes)
    return Wiring(Path(path), found_cell, files, present, wiring, between)


def cmos_wiring(wiring, mapping):
    """The wiring of every CMOS net as {name in cmos_control: (name in the cell, fF)}; an absent net is refused."""
    absent = [net for net in mapping.values() if net not in wiring.present]
    if absent:
        raise WiringError(f"{wiring.path}: CMOS nets absent: {' '.join(absent)}")
    return {inner: (outer, wiring.total.get(outer, 0.0)) for inner, outer in mapping.items()}


def net_wiring(path, cell=None, config=CONFIG):
    """The wiring of every CMOS net in fF, as {name in cmos_control: (name in the cell, fF)}, and the cell's name."""
    wiring = read_wiring(path, cell, config)
    _, mapping = cmos_nets(wiring.cell, wiring.files)
    return cmos_wiring(wiring, mapping), wiring.cell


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


@dataclass(frozen=True)
class Pair:
    first: str
    second: str
    first_ff: float
    second_ff: float

    @property
    def name(self):
        return f"{self.first}/{self.second}"

    @property
    def difference(self):
        return self.first_ff - self.second_ff


@dataclass(frozen=True)
class Cross:
    rail: str
    other: Pair
    first_ff: float      # the rail's coupling to the other pair's first rail
    second_ff: float

    @property
    def difference(self):
        return self.first_ff - self.second_ff


def figure(number):
    """A size in fF as the command prints it, to 9 significant digits.

    Verdicts are taken on this, so that they agree with the rows that read the printed figure. The float sums
    otherwise leave a few 1e-16 fF on a difference of exactly 0.5 fF.
    """
    return float(f"{abs(number):.9g}")


def pair_wiring(wiring, pairs):
    """A Pair with the wiring of both rails for each pair of rail names; an absent rail is refused."""
    absent = [rail for rails in pairs for rail in rails if rail not in wiring.present]
    if absent:
        raise WiringError(f"{wiring.path}: rails absent: {' '.join(absent)}")
    return [Pair(first, second, wiring.total.get(first, 0.0), wiring.total.get(second, 0.0)) for first, second in pairs]


def judge_pairs(pairs, budget=PAIR_BUDGET):
    """The Verdict on the largest difference between the two rails of a pair; the pair is named as the worst."""
    if not pairs:
        raise WiringError("no pairs of rails to judge")
    ranked = sorted(range(len(pairs)), key=lambda index: (-figure(pairs[index].difference), index))
    worst = pairs[ranked[0]]
    over = tuple(pairs[index].name for index in ranked if figure(pairs[index].difference) > budget.limit_ff)
    return Verdict(budget, figure(worst.difference), worst.name, over)


def crosses(wiring, pairs):
    """The Cross of every rail of every pair against every other pair, largest difference first."""
    found = []
    for pair in pairs:
        for rail in (pair.first, pair.second):
            for other in pairs:
                if other is pair:
                    continue
                found.append(Cross(rail, other, wiring.coupling(rail, other.first), wiring.coupling(rail, other.second)))
    order = {pair.name: index for index, pair in enumerate(pairs)}
    return sorted(found, key=lambda cross: (-figure(cross.difference), cross.rail, order[cross.other.name]))


def report(wiring, cell, verdicts):
    """The lines printed: the nets largest first, the total, each budget's verdict and the figures."""
    lines = [f"wiring of the {len(wiring)} CMOS nets of {cell}, fF, coupling counted on both nets"]
    ranked = sorted(wiring.values(), key=lambda item: (-item[1], item[0]))
    width = max(len(name) for name, _ in ranked)
    lines += [f"  {name:<{width}} {farad:9.3f}" for name, farad in ranked]
    lines.append(f"  {'total':<{width}} {sum(farad for _, farad in ranked):9.3f}")
    lines += [budget_line(verdict, "net") for verdict in verdicts]
    lines += [f"{verdict.budget.figure} = {verdict.value_ff:.9g}" for verdict in verdicts]
    return lines


def budget_line(verdict, item):
    budget = verdict.budget
    state = "met" if verdict.met else "MISSED"
    where = f" on {verdict.worst}" if verdict.worst else ""
    count = len(verdict.over)
    detail = f", {count} {item}{'s' if count > 1 else ''} over" if count else ""
    return f"budget {budget.about}, at most {budget.limit_ff:g} fF: {verdict.value_ff:.3f} fF{where}{detail}, {state}"


def pair_report(cell, pairs, verdict, found):
    """The lines printed for the pairs: both rails and their difference, the verdict, the worst crosses and the figures."""
    lines = [f"wiring of the {len(pairs)} rail pairs of {cell}, fF, coupling counted on both nets, first rail minus second"]
    width = max(len(pair.name) for pair in pairs)
    lines.append(f"  {'pair':<{width}} {'first':>9} {'second':>9} {'difference':>11}")
    lines += [f"  {pair.name:<{width}} {pair.first_ff:9.3f} {pair.second_ff:9.3f} {pair.difference:+11.3f}" for pair in pairs]
    lines.append(budget_line(verdict, "pair"))
    figures = [f"{verdict.budget.figure} = {verdict.value_ff:.9g}"]

    # List the worst crosses
    if found:
        shown = found[:CROSS_SHOWN]
        labels = [f"{cross.rail} to {cross.other.name}" for cross in shown]
        width = max(len(label) for label in labels)
        lines.append(f"coupling of a rail to the first and second rail of another pair, largest {len(shown)} of {len(found)} differences, fF")
        lines += [
            f"  {label:<{width}} {cross.first_ff:9.3f} {cross.second_ff:9.3f} {cross.difference:+11.3f}"
            for label, cross in zip(labels, shown)
        ]
        lines.append(f"{CROSS_FIGURE} has no budget in the specification and is printed for review")
        figures.append(f"{CROSS_FIGURE} = {figure(found[0].difference):.9g}")
    else:
        lines.append(f"one pair of rails alone, so {CROSS_FIGURE} is not printed")
    return lines + figures


def pair_detail(wiring, pairs):
    """For each pair, the coupling of both rails to every other net side by side, largest first, and their totals."""
    lines = []
    for pair in pairs:
        first, second = pair.first, pair.second
        others = {net for key in wiring.between for net in key if first in key or second in key} - {first, second}
        rows = [(net, wiring.coupling(first, net), wiring.coupling(second, net)) for net in others]
        rows.sort(key=lambda row: (-max(row[1], row[2]), row[0]))
        rows.append(("each other", wiring.coupling(first, second), wiring.coupling(first, second)))
        rows.append(("itself", wiring.coupling(first, first), wiring.coupling(second, second)))
        rows.append(("total", pair.first_ff, pair.second_ff))

        width = max(len(row[0]) for row in rows)
        columns = max(9, len(first), len(second))
        lines.append(f"coupling of {first} and {second} to each other net, fF")
        lines.append(f"  {'net':<{width}} {first:>{columns}} {second:>{columns}} {'difference':>11}")
        lines += [f"  {net:<{width}} {one:{columns}.3f} {two:{columns}.3f} {one - two:+11.3f}" for net, one, two in rows]
    return lines


def main(arguments=None):
    parser = argparse.ArgumentParser(
        prog=COMMAND, description="print the wiring of each CMOS net and each pair of rails of an extracted netlist against its budget"
    )
    parser.add_argument("netlist", help="extracted netlist, flat, as signoff extract writes it")
    parser.add_argument("--cell", help="the cell that the netlist must hold (default: its .subckt)")
    parser.add_argument("--config", default=str(CONFIG), help="signoff configuration that names the cell's schematic")
    parser.add_argument("--pairs-detail", action="store_true", help="also print the coupling of both rails of each pair to every other net")
    options = parser.parse_args(arguments)

    try:
        wiring = read_wiring(options.netlist, options.cell, options.config)
        cell = wiring.cell

        # Check the CMOS part where the cell holds one, and the pairs where it has them
        netlists, _ = schematic(cell, wiring.files)
        cmos, verdicts = None, []
        if placements(netlists, cell, [CMOS_CELL]):
            _, mapping = cmos_nets(cell, wiring.files)
            cmos = cmos_wiring(wiring, mapping)
            verdicts = judge(cmos)
        pairs = pair_wiring(wiring, rail_pairs(cell, wiring.files))
        if cmos is None and not pairs:
            raise WiringError(f"{cell} holds neither {CMOS_CELL} nor a pair of rails, so there is nothing to check")
        pair_verdict = judge_pairs(pairs) if pairs else None
        found = crosses(wiring, pairs)
    except WiringError as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 1

    # Print figures and exit 0 on a clean read, so that the rows judge a miss
    print(f"read {options.netlist}")
    lines = report(cmos, cell, verdicts) if cmos is not None else []
    if pairs:
        lines += pair_report(cell, pairs, pair_verdict, found)
        if options.pairs_detail:
            lines += pair_detail(wiring, pairs)
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
