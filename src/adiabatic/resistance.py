# Switch resistance of the kit devices

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "driver.limits.toml"
KIT = "ihp-sg13g2"
MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
PROCESSES = ("tt", "ss", "ff")
BODIES = {"nmos": ("vss",), "pmos": ("vdd", "channel")}
ACROSS = 0.01
LENGTH_UM = 0.13
WIDTH_UM = 1.0
TIMEOUT = 600
ERROR = re.compile(r"\berror\b|\bfatal\b|\baborted\b", re.IGNORECASE)


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def corners(path=LIMITS):
    """The [[corner]] entries of a limits file, by name."""
    with open(path, "rb") as handle:
        limits = tomllib.load(handle)
    entries = limits.get("corner")
    if not isinstance(entries, list) or not entries:
        raise ValueError(f"{path} has no [[corner]] entries")
    found = {}
    for number, entry in enumerate(entries, 1):
        missing = [key for key in ("name", "process", "vdd", "temp") if key not in entry]
        if missing:
            raise ValueError(f"{path}: corner {number} has no {', '.join(missing)}")
        name, process, vdd, temp = entry["name"], entry["process"], entry["vdd"], entry["temp"]
        if not isinstance(name, str) or not re.fullmatch(r"[A-Za-z0-9_]+", name):
            raise ValueError(f"{path}: corner {number} has the bad name {name!r}")
        if name in found:
            raise ValueError(f"{path}: corner {name} appears twice")
        if process not in PROCESSES:
            raise ValueError(f"{path}: corner {name} has the process {process!r}, not one of {', '.join(PROCESSES)}")
        if isinstance(vdd, bool) or not isinstance(vdd, (int, float)) or not 0 < vdd < 5:
            raise ValueError(f"{path}: corner {name} has the bad supply {vdd!r}")
        if isinstance(temp, bool) or not isinstance(temp, (int, float)) or not -60 <= temp <= 200:
            raise ValueError(f"{path}: corner {name} has the bad temperature {temp!r}")
        found[name] = Corner(name, process, float(vdd), float(temp))
    return found


def corner(name, path=LIMITS):
    """One corner of the limits file; a name that the file lacks is refused."""
    if isinstance(name, Corner):
        return name
    known = corners(path)
    if name not in known:
        raise ValueError(f"unknown corner {name!r}: {path} has {', '.join(known)}")
    return known[name]


def resolved_body(kind, body):
    """The body net of a sweep; "rail" is VSS for the nMOS and VDD for the pMOS."""
    if kind not in MODELS:
        raise ValueError(f"unknown device kind {kind!r}: use {' or '.join(MODELS)}")
    if body == "rail":
        body = BODIES[kind][0]
    if body not in BODIES[kind]:
        raise ValueError(f"a {kind} sweep takes the body {', '.join(BODIES[kind])} or rail, not {body!r}")
    return body


def uniform_grid(values, name):
    """A strictly increasing, evenly spaced grid, rebuilt as linspace so that it survives a round trip."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 2 or not np.all(np.isfinite(values)):
        raise ValueError(f"{name} must be a finite grid of at least two points")
    steps = np.diff(values)
    if np.any(steps <= 0):
        raise ValueError(f"{name} must rise strictly")
    if np.max(np.abs(steps - steps.mean())) > 1e-9 * max(1.0, abs(values[-1])):
        raise ValueError(f"{name} must be evenly spaced")
    return np.linspace(values[0], values[-1], len(values))


# Table


@dataclass
class ResistanceTable:
    """R*W of a kit switch in ohm*um, on rows of channel voltage and columns of gate voltage."""

    kind: str
    corner: str
    body: str
    v_channel: np.ndarray
    v_gate: np.ndarray
    ohm_um: np.ndarray

    def __post_init__(self):
        self.body = resolved_body(self.kind, self.body)
        if not re.fullmatch(r"[A-Za-z0-9_]+", str(self.corner)):
            raise ValueError(f"bad corner name {self.corner!r}")
        self.v_channel = uniform_grid(self.v_channel, "v_channel")
        self.v_gate = uniform_grid(self.v_gate, "v_gate")
        self.ohm_um = np.array(self.ohm_um, dtype=float)
        shape = (len(self.v_channel), len(self.v_gate))
        if self.ohm_um.shape != shape:
            raise ValueError(f"ohm_um has the shape {self.ohm_um.shape}, not {shape}")
        if not np.all(np.isfinite(self.ohm_um)) or np.any(self.ohm_um <= 0):
            raise ValueError("ohm_um must be finite and positive everywhere")

    def resistance(self, v_channel, v_gate, width_um):
        """R in ohm of a device of the given width, by bilinear interpolation on the grid.

        A point below the grid or more than half a step above it is refused; a point within half a step
        above the top edge takes the edge value, which absorbs the rounding of a supply such as 1.08 V.
        """
        width = np.asarray(width_um, dtype=float)
        if not np.all(np.isfinite(width)) or np.any(width <= 0):
            raise ValueError(f"width must be positive, not {width_um}")
        rows = self._position(v_channel, self.v_channel, "v_channel")
        columns = self._position(v_gate, self.v_gate, "v_gate")
        rows, columns = np.broadcast_arrays(rows, columns)

        # Find the cell of each point and its place in it
        i = np.minimum(np.floor(rows).astype(int), len(self.v_channel) - 2)
        j = np.minimum(np.floor(columns).astype(int), len(self.v_gate) - 2)
        f = rows - i
        g = columns - j

        # Blend the four corners of the cell
        table = self.ohm_um
        value = (
            (1 - f) * (1 - g) * table[i, j]
            + f * (1 - g) * table[i + 1, j]
            + (1 - f) * g * table[i, j + 1]
            + f * g * table[i + 1, j + 1]
        )
        return value / width

    @staticmethod
    def _position(values, grid, name):
        values = np.asarray(values, dtype=float)
        step = grid[1] - grid[0]
        position = (values - grid[0]) / step
        top = len(grid) - 1
        outside = ~np.isfinite(position) | (position < 0) | (position > top + 0.5)
        if np.any(outside):
            bad = np.atleast_1d(values)[np.atleast_1d(outside)][0]
            raise ValueError(f"{name} = {bad} V is off the grid {grid[0]:g} to {grid[-1]:g} V")
        return np.minimum(position, top)

    def write(self, path):
        """Write the table: a header line, one row per channel voltage, and an end line."""
        header = (
            f"resistance kind={self.kind} corner={self.corner} body={self.body} unit=ohm_um"
            f" v_channel={grid_text(self.v_channel)} v_gate={grid_text(self.v_gate)}"
        )
        lines = [header]
        for v_channel, row in zip(self.v_channel, self.ohm_um):
            lines.append(" ".join(repr(float(number)) for number in [v_channel, *row]))
        lines.append(f"end rows={len(self.v_channel)}")
        Path(path).write_text("\n".join(lines) + "\n")


def grid_text(grid):
    return f"{float(grid[0])!r}:{float(grid[-1])!r}:{len(grid)}"


def read_grid(text, where, name):
    parts = text.split(":")
    if len(parts) != 3:
        raise ValueError(f"{where}: {name} must read start:stop:count, not {text!r}")
    try:
        start, stop, count = float(parts[0]), float(parts[1]), int(parts[2])
    except ValueError:
        raise ValueError(f"{where}: {name} must read start:stop:count, not {text!r}") from None
    if not (math.isfinite(start) and math.isfinite(stop)) or stop <= start or count < 2:
        raise ValueError(f"{where}: {name} {text!r} is no rising grid of two points or more")
    return np.linspace(start, stop, count)


def read_number(text, where):
    try:
        number = float(text)
    except ValueError:
        raise ValueError(f"{where}: {text!r} is no number") from None
    if not math.isfinite(number):
        raise ValueError(f"{where}: {text!r} is not finite")
    return number


def read_table(path):
    """Read a table written by ResistanceTable.write; anything garbled or cut short is refused."""
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise ValueError(f"{path}: no such table") from None
    if not lines:
        raise ValueError(f"{path}:1: empty file, no header line")

    # Read the header
    words = lines[0].split()
    keys = ["kind", "corner", "body", "unit", "v_channel", "v_gate"]
    if not words or words[0] != "resistance":
        raise ValueError(f"{path}:1: no resistance table header")
    fields = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    if len(words) != len(keys) + 1 or sorted(fields) != sorted(keys):
        raise ValueError(f"{path}:1: the header must name {', '.join(keys)} once each")
    if fields["unit"] != "ohm_um":
        raise ValueError(f"{path}:1: unit {fields['unit']!r}, not ohm_um")
    v_channel = read_grid(fields["v_channel"], f"{path}:1", "v_channel")
    v_gate = read_grid(fields["v_gate"], f"{path}:1", "v_gate")

    # Read one row per channel voltage
    rows = []
    for index, expected in enumerate(v_channel):
        number = index + 2
        where = f"{path}:{number}"
        if number > len(lines):
            raise ValueError(f"{where}: file ends after {index} of {len(v_channel)} rows")
        words = lines[number - 1].split()
        if len(words) != len(v_gate) + 1:
            raise ValueError(f"{where}: {len(words)} fields, not a channel voltage and {len(v_gate)} values")
        values = [read_number(word, where) for word in words]
        if values[0] != expected:
            raise ValueError(f"{where}: channel voltage {words[0]}, but the header's grid has {float(expected)!r}")
        if min(values[1:]) <= 0:
            raise ValueError(f"{where}: a resistance is zero or negative")
        rows.append(values[1:])

    # Check the end line and that nothing follows it
    number = len(v_channel) + 2
    if number > len(lines):
        raise ValueError(f"{path}:{number}: file ends before its end line")
    if lines[number - 1].strip() != f"end rows={len(v_channel)}":
        raise ValueError(f"{path}:{number}: expected 'end rows={len(v_channel)}', found {lines[number - 1]!r}")
    for extra in range(number, len(lines)):
        if lines[extra].strip():
            raise ValueError(f"{path}:{extra + 1}: text after the end line")

    try:
        return ResistanceTable(fields["kind"], fields["corner"], fields["body"], v_channel, v_gate, np.array(rows))
    except ValueError as error:
        raise ValueError(f"{path}:1: {error}") from None


# Runs


def kit_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set, so the kit's ngspice models cannot be found")
    ngspice = Path(root) / KIT / "libs.tech" / "ngspice"
    if not (ngspice / "models" / "cornerMOSlv.lib").is_file() or not (ngspice / ".spiceinit").is_file():
        raise RuntimeError(f"the kit has no ngspice models and .spiceinit under {ngspice}")
    return Path(root), ngspice


def run_batch(folder, deck):
    """Run one deck in batch ngspice in its own folder, with one thread, and return its output.

    A non-zero exit, a time-out or an error message raises, and the output is kept in ngspice.log.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    root, ngspice = kit_models()
    log = folder / "ngspice.log"
    log.unlink(missing_ok=True)

    # Write the deck and a one-thread .spiceinit
    spiceinit = (ngspice / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(spiceinit.rstrip("\n") + "\nset num_threads=1\n")
    (folder / "deck.sp").write_text(deck)

    # Run the deck
    environment = {**os.environ, "PDK_ROOT": str(root), "PDK": KIT}
    try:
        done = subprocess.run(
            ["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True, text=True, timeout=TIMEOUT
        )
    except FileNotFoundError:
        raise RuntimeError(f"ngspice is not on the PATH, so the run in {folder} cannot start") from None
    except subprocess.TimeoutExpired:
        raise RuntimeError(f"ngspice ran past {TIMEOUT} s in {folder}") from None
    output = done.stdout + done.stderr
    log.write_text(output)

    # Refuse a failed run or an error message
    if done.returncode != 0:
        raise RuntimeError(f"ngspice failed ({done.returncode}) in {folder}, see {log}:\n{output[-3000:]}")
    complaints = [line for line in output.splitlines() if ERROR.search(line)]
    if complaints:
        raise RuntimeError(f"ngspice reported errors in {folder}:\n" + "\n".join(complaints))
    return output


def run_ngspice(folder, deck, output):
    """Run one deck in batch ngspice in its own folder, with one thread, and return the output file's lines."""

    # Clear the previous result, so that a failed run cannot leave an old file to read
    result = Path(folder) / output
    result.unlink(missing_ok=True)
    run_batch(folder, deck)
    if not result.is_file():
        raise RuntimeError(f"ngspice wrote no {output} in {folder}")
    return result.read_text().splitlines()


def columns(lines, names, rows, folder):
    """The numeric columns of a wrdata file with vector names, checked for names, row count and numbers."""
    if not lines:
        raise RuntimeError(f"the output file in {folder} is empty")
    if lines[0].split() != names:
        raise RuntimeError(f"the output file in {folder} has the columns {lines[0].split()}, not {names}")
    if rows is not None and len(lines) - 1 != rows:
        raise RuntimeError(f"the output file in {folder} has {len(lines) - 1} rows, not {rows}")
    data = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            values = []
        if len(values) != len(names) or not all(math.isfinite(value) for value in values):
            raise RuntimeError(f"line {number} of the output file in {folder} is garbled: {line!r}")
        data.append(values)
    return np.array(data).reshape(-1, len(names))


def grid_points(vdd, step):
    """Intervals of a 0 to vdd grid whose spacing is no larger than the step asked for."""
    if not 0 < step <= vdd:
        raise ValueError(f"step {step} V must lie between 0 and the supply {vdd} V")
    return math.ceil(vdd / step - 1e-9)


def sweep(kind, corner_name, folder, step=0.02, body="rail", limits=LIMITS):
    """R*W of a 1 um, L = 0.13 um switch over channel and gate voltage, from one batch ngspice run.

    The channel runs from v_channel to v_channel + 10 mV. The nMOS body is at 0 V. The pMOS body is at VDD
    (body "vdd" or "rail", the stage-3 clamp) or on its source, v_channel + 10 mV (body "channel", tied to
    the phase as in stages 1 and 2).
    """
    body = resolved_body(kind, body)
    where = corner(corner_name, limits)
    intervals = grid_points(where.vdd, step)
    grid = np.linspace(0, where.vdd, intervals + 1)
    spacing = where.vdd / intervals

    # Place the device between the channel node and 10 mV above it
    if kind == "nmos":
        device = f"xdevice high_terminal gate low_terminal body {MODELS[kind]}"
        body_source = "vbody body 0 0"
    else:
        device = f"xdevice low_terminal gate high_terminal body {MODELS[kind]}"
        body_source = f"vbody body 0 {where.vdd!r}" if body == "vdd" else "vbody body high 0"

    # The drain and source terminal currents share the junction leakage and gmin,
    # so half their difference is the channel current alone
    deck = f"""Resistance sweep of {MODELS[kind]} at {where.name}, body {body}
.lib cornerMOSlv.lib mos_{where.process}
.temp {where.temp!r}
.option abstol=1e-15
vchannel channel 0 0
vacross high channel {ACROSS!r}
vhigh high high_terminal 0
vlow channel low_terminal 0
vgate gate 0 0
{body_source}
{device} w={WIDTH_UM!r}u l={LENGTH_UM!r}u ng=1
.control
set wr_singlescale
set wr_vecnames
dc vchannel 0 {where.vdd!r} {spacing!r} vgate 0 {where.vdd!r} {spacing!r}
wrdata sweep.txt v(channel) v(gate) i(vhigh) i(vlow)
.endc
.end
"""
    lines = run_ngspice(folder, deck, "sweep.txt")
    names = ["v-sweep", "v(channel)", "v(gate)", "i(vhigh)", "i(vlow)"]
    data = columns(lines, names, len(grid) ** 2, folder)

    # Check that the run swept the grid, channel voltage inside gate voltage
    v_channel = data[:, 1].reshape(len(grid), len(grid))
    v_gate = data[:, 2].reshape(len(grid), len(grid))
    if np.max(np.abs(v_channel - grid[None, :])) > 1e-6 or np.max(np.abs(v_gate - grid[:, None])) > 1e-6:
        raise RuntimeError(f"the sweep in {folder} did not follow the 0 to {where.vdd} V grid")

    # Turn the channel current into R*W
    current = np.abs(data[:, 3] - data[:, 4]) / 2
    if np.any(current == 0):
        raise RuntimeError(f"the sweep in {folder} gave a channel current of exactly zero")
    ohm_um = (ACROSS / current * WIDTH_UM).reshape(len(grid), len(grid)).T
    return ResistanceTable(kind, where.name, body, grid, grid, ohm_um)


def gate_capacitance(kind, corner_name, folder, limits=LIMITS):
    """Gate charge per um of width and per volt of a 1 um, L = 0.13 um device, in F/um, from a transient.

    The gate is ramped over the full supply with drain, source and body held: at 0 V for the nMOS, at VDD
    for the pMOS, whose gate falls from VDD to 0 V.
    """
    if kind not in MODELS:
        raise ValueError(f"unknown device kind {kind!r}: use {' or '.join(MODELS)}")
    where = corner(corner_name, limits)
    vdd = where.vdd
    ramp = "0 0 100p 0 1.1n {0}" if kind == "nmos" else "0 {0} 100p {0} 1.1n 0"
    held = 0.0 if kind == "nmos" else vdd

    deck = f"""Gate charge of {MODELS[kind]} at {where.name}
.lib cornerMOSlv.lib mos_{where.process}
.temp {where.temp!r}
vheld held 0 {held!r}
vgate gate 0 pwl({ramp.format(repr(vdd))})
xdevice held gate held held {MODELS[kind]} w={WIDTH_UM!r}u l={LENGTH_UM!r}u ng=1
.control
set wr_singlescale
set wr_vecnames
tran 2p 2n 0 2p
wrdata gate.txt v(gate) i(vgate)
.endc
.end
"""
    lines = run_ngspice(folder, deck, "gate.txt")
    data = columns(lines, ["time", "v(gate)", "i(vgate)"], None, folder)
    if len(data) < 100:
        raise RuntimeError(f"the transient in {folder} has only {len(data)} time points")

    # Check that the gate swung over the full supply
    start, end = (0.0, vdd) if kind == "nmos" else (vdd, 0.0)
    if abs(data[0, 1] - start) > 1e-6 or abs(data[-1, 1] - end) > 1e-6 or data[-1, 0] < 1.9e-9:
        raise RuntimeError(f"the gate in {folder} did not swing from {start} to {end} V over 2 ns")

    # Integrate the gate current
    charge = abs(float(np.trapezoid(data[:, 2], data[:, 0])))
    if not charge > 0:
        raise RuntimeError(f"the transient in {folder} gave no gate charge")
    return charge / (vdd * WIDTH_UM)


def off_current(kind, corner_name, folder, limits=LIMITS):
    """Drain current per um of width of a 1 um, L = 0.13 um device held off with the full supply across it, in A/um.

    The nMOS has its gate, source and body at 0 V and its drain at VDD; the pMOS has its gate, source and
    body at VDD and its drain at 0 V. The full drain voltage keeps the drain-induced barrier lowering that a
    10 mV table leaves out.
    """
    if kind not in MODELS:
        raise ValueError(f"unknown device kind {kind!r}: use {' or '.join(MODELS)}")
    where = corner(corner_name, limits)
    vdd = where.vdd
    drain, held = (vdd, 0.0) if kind == "nmos" else (0.0, vdd)
    deck = f"""Off current of {MODELS[kind]} at {where.name}
.lib cornerMOSlv.lib mos_{where.process}
.temp {where.temp!r}
.option abstol=1e-15
vdrain drain 0 {drain!r}
vheld held 0 {held!r}
xdevice drain held held held {MODELS[kind]} w={WIDTH_UM!r}u l={LENGTH_UM!r}u ng=1
.control
set wr_singlescale
set wr_vecnames
dc vdrain {drain!r} {drain!r} 1
wrdata off.txt i(vdrain)
.endc
.end
"""
    lines = run_ngspice(folder, deck, "off.txt")
    data = columns(lines, ["v-sweep", "i(vdrain)"], 1, folder)
    current = abs(float(data[0, 1]))
    if not 0 < current < 1e-3:
        raise RuntimeError(f"the run in {folder} gave an off current of {current} A")
    return current / WIDTH_UM


# Command line


def summary_points(vdd):
    """Channel voltages of the summary: the nMOS at 0.1 and 0.6 V, the pMOS at 0.6 V and 1.1 V scaled to the supply."""
    return {"nmos": [0.1, 0.6], "pmos": [0.6, 1.1 * vdd / 1.2]}


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m adiabatic.resistance")
    parser.add_argument("outdir", type=Path)
    parser.add_argument("corners", nargs="*", help="corners of the limits file (all by default)")
    parser.add_argument("--step", type=float, default=0.02)
    options = parser.parse_args(arguments)

    try:
        known = corners()
        names = options.corners or list(known)
        for name in names:
            corner(name)
        options.outdir.mkdir(parents=True, exist_ok=True)
        runs = options.outdir / "runs"
        results = {}

        for name in names:
            vdd = known[name].vdd
            tables = {}

            # Sweep the three switches
            for kind, body in (("nmos", "vss"), ("pmos", "vdd"), ("pmos", "channel")):
                label = f"{name}_{kind}_{body}"
                print(f"sweep {label} ...", flush=True)
                started = time.perf_counter()
                table = sweep(kind, name, runs / label, step=options.step, body=body)
                seconds = time.perf_counter() - started
                table.write(options.outdir / f"{label}.txt")
                print(f"sweep {label}: {len(table.v_channel)} x {len(table.v_gate)} points in {seconds:.2f} s", flush=True)
                tables[kind, body] = table

            # Measure the gate capacitances
            capacitance = {}
            for kind in MODELS:
                label = f"{name}_{kind}_gate"
                started = time.perf_counter()
                capacitance[kind] = gate_capacitance(kind, name, runs / label)
                seconds = time.perf_counter() - started
                print(f"gate {label}: {capacitance[kind] * 1e15:.3f} fF/um in {seconds:.2f} s", flush=True)
            lines = [f"gate_capacitance corner={name} unit=F_per_um"]
            lines += [f"{kind} {float(capacitance[kind])!r}" for kind in MODELS]
            (options.outdir / f"{name}_gate.txt").write_text("\n".join(lines) + "\n")

            # Measure the off currents at the full supply
            leakage = {kind: off_current(kind, name, runs / f"{name}_{kind}_off") for kind in MODELS}
            print(f"off {name}: " + ", ".join(f"{kind} {leakage[kind] * 1e9:.3f} nA/um" for kind in MODELS), flush=True)
            lines = [f"off_current corner={name} unit=A_per_um"]
            lines += [f"{kind} {float(leakage[kind])!r}" for kind in MODELS]
            (options.outdir / f"{name}_off.txt").write_text("\n".join(lines) + "\n")
            results[name] = (vdd, tables, capacitance)

        # Print the summary
        print()
        print("R*W in ohm*um (nMOS at v_gate = VDD, pMOS at v_gate = 0), gate capacitance in fF/um")
        for name, (vdd, tables, capacitance) in results.items():
            points = summary_points(vdd)
            print(f"{name} (VDD {vdd:g} V, {known[name].temp:g} C, {known[name].process})")
            nmos = tables["nmos", "vss"]
            for v_channel in points["nmos"]:
                value = float(nmos.resistance(v_channel, vdd, 1.0))
                print(f"  nmos              v_channel {v_channel:.3f} V: {value:10.0f}")
            for body in ("vdd", "channel"):
                pmos = tables["pmos", body]
                for v_channel in points["pmos"]:
                    value = float(pmos.resistance(v_channel, 0.0, 1.0))
                    print(f"  pmos body {body:7s} v_channel {v_channel:.3f} V: {value:10.0f}")
            print(f"  gate capacitance nmos {capacitance['nmos'] * 1e15:.3f}, pmos {capacitance['pmos'] * 1e15:.3f}")
    except (RuntimeError, ValueError, OSError) as error:
        print(f"resistance: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
