# Sizing of the three stages from the energy model

import argparse
import csv
import itertools
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import energy
from .resistance import read_table

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "driver.limits.toml"
SWEEPS = ROOT / "doc" / "sizing"
LOAD_CAPACITANCE = 2e-12
FREQUENCY = 10e6
ENERGY_CORNERS = ("tt", "ss", "ss_cold")
LOGIC0_MARGIN_MV = 15.0   # held for the 30 mismatch samples at ff and 1 MHz

# The sweeps run on the schematic. The first sizing (12 and 14 um) read 44.4 mV there and 47.8 mV after rc
# extraction at ff and 1 MHz, because more fingers put more PHI columns beside the rails' columns.
EXTRACTION_ALLOWANCE_MV = 3.5
CLAMP_BOUND_UM = 24.0     # the clamp sweep reached 60 mV at ff and 1 MHz here

# Estimates that stand until the CMOS part and the driver layout exist
CMOS_SWITCHED = 60e-15    # flip-flops, clock inverters, reset pulse and buffer, charged once a period
CMOS_AREA_UM2 = 3000.0
WIRING = {1: 15e-15, 2: 15e-15, 3: 60e-15}

# Finger widths, which the layout needs at 1 um or more for two Via1 cuts on each contact strip
FINGER_UM = {"charge": 1.0, "discharge": 2.0, "clamp": 2.0, "holder": 1.0}
ROLES = {"charge": "XNC", "discharge": "XND", "clamp": "XPC", "holder": "XNH"}
KINDS = {"charge": "nmos", "discharge": "nmos", "clamp": "pmos", "holder": "nmos"}
MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}



@dataclass(frozen=True)
class Device:
    width_um: float
    fingers: int


@dataclass(frozen=True)
class Stage:
    charge: Device
    discharge: Device
    clamp: Device
    holder: Device = None


@dataclass(frozen=True)
class Corner:
    name: str
    vdd: float
    nmos: object
    pmos: object
    gate_nmos: float
    gate_pmos: float
    off_nmos: float
    off_pmos: float


def device(role, width_um):
    fingers = max(1, round(width_um / FINGER_UM[role]))
    return Device(width_um, fingers)


def limit(name, key="max", path=LIMITS):
    """A limit of a row of the locked specification."""
    with open(path, "rb") as handle:
        rows = {row["name"]: row for row in tomllib.load(handle).get("spec", [])}
    if name not in rows or key not in rows[name]:
        raise ValueError(f"{path} has no {key} for the row {name}")
    return float(rows[name][key])


def read_per_um(path, header, low, high):
    """nmos and pmos values per um of width from a file of python -m adiabatic.resistance, each within (low, high)."""
    lines = Path(path).read_text().splitlines()
    if not lines or not lines[0].startswith(f"{header} "):
        raise ValueError(f"{path}:1: no {header} header")
    found = {}
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != 2 or words[0] not in MODELS:
            raise ValueError(f"{path}:{number}: garbled line '{line}'")
        value = float(words[1])
        if not low < value < high:
            raise ValueError(f"{path}:{number}: {value} is no {header.replace('_', ' ')} per um")
        found[words[0]] = value
    if sorted(found) != sorted(MODELS):
        raise ValueError(f"{path}: {header.replace('_', ' ')} of {sorted(found)} only")
    return found


def read_gate_capacitance(path):
    return read_per_um(path, "gate_capacitance", 0.0, 1e-13)


def read_off_current(path):
    return read_per_um(path, "off_current", 0.0, 1e-5)


def load_corner(folder, name, vdd):
    folder = Path(folder)
    gates = read_gate_capacitance(folder / f"{name}_gate.txt")
    off = read_off_current(folder / f"{name}_off.txt")
    nmos = read_table(folder / f"{name}_nmos_vss.txt")
    pmos = read_table(folder / f"{name}_pmos_vdd.txt")
    return Corner(name, vdd, nmos, pmos, gates["nmos"], gates["pmos"], off["nmos"], off["pmos"])


# Energy model


def gate_waves(index, vdd):
    """Charge and discharge gate voltages of the rail that carries a run of ones, by phase angle."""
    before = (lambda theta: np.full_like(theta, vdd)) if index == 1 else (lambda theta: vdd / 2 * (1 + np.sin(theta)))
    after = (lambda theta: np.full_like(theta, vdd)) if index == 3 else (lambda theta: vdd / 2 * (1 - np.sin(theta)))
    return before, after


def rail_resistance(index, stage, corner):
    """R(theta) of the charge, discharge and clamp devices in parallel, with the rail at the phase."""
    vdd = corner.vdd
    before, after = gate_waves(index, vdd)

    def resistance(theta):
        theta = np.asarray(theta, dtype=float)
        phase = np.clip(vdd / 2 * (1 - np.cos(theta)), 0.0, vdd)
        conductance = (
            1 / corner.nmos.resistance(phase, before(theta), stage.charge.width_um)
            + 1 / corner.nmos.resistance(phase, after(theta), stage.discharge.width_um)
            + 1 / corner.pmos.resistance(phase, np.zeros_like(theta), stage.clamp.width_um)
        )
        return 1 / conductance

    return resistance


def rail_capacitance(index, stages, corner):
    """The load of one rail of stage index: the gates that it drives, the wiring and, on stage 3, the bank."""
    stage = stages[index]
    load = WIRING[index] + stage.clamp.width_um * corner.gate_pmos
    if stage.holder:
        load += stage.holder.width_um * corner.gate_nmos
    if index < 3:
        load += stages[index + 1].charge.width_um * corner.gate_nmos
    else:
        load += LOAD_CAPACITANCE
    if index > 1:
        load += stages[index - 1].discharge.width_um * corner.gate_nmos
    return load


def leakage_current(stage, corner):
    """Off current from PHI into the idle rail through its charge, discharge and clamp devices.

    Each device is taken with the full supply across it for the whole period, which bounds the leakage from
    above. The clamp's gate is on the other rail, which follows PHI, so it is off at V_SG = 0 like the nMOS.
    """
    nmos = (stage.charge.width_um + stage.discharge.width_um) * corner.off_nmos
    return nmos + stage.clamp.width_um * corner.off_pmos


_RAILS = {}


def rail(index, stages, corner, frequency=FREQUENCY):
    """Loss and swing of one rail of a stage, from the lagging-rail model; kept for the next sizing that asks."""
    capacitance = rail_capacitance(index, stages, corner)
    key = (index, stages[index], round(capacitance * 1e18), corner.name, corner.vdd, frequency)
    if key not in _RAILS:
        _RAILS[key] = energy.lagging_rail(rail_resistance(index, stages[index], corner), capacitance, corner.vdd, frequency, steps=2000, periods=2)
    return _RAILS[key]


def driver_energy(stages, corner, frequency=FREQUENCY):
    """Energy terms of one bit period in J, for a run of ones and for alternating bits."""
    vdd = corner.vdd
    terms = {}
    for index in (1, 2, 3):
        terms[f"stage{index}"] = rail(index, stages, corner, frequency)[0]
    terms["leakage"] = sum(energy.leakage_energy(leakage_current(stages[index], corner), vdd, frequency) for index in (1, 2, 3))
    terms["cmos"] = energy.switching_energy(CMOS_SWITCHED, vdd)

    # Count the gates that CMOS charges: the reset of the idle stage-3 discharge gate in every period,
    # and for alternating bits the data changes of both stage-3 discharge gates and both stage-1 charge gates
    reset = energy.switching_energy(stages[3].discharge.width_um * corner.gate_nmos, vdd)
    changes = energy.switching_energy((stages[3].discharge.width_um + stages[1].charge.width_um) * corner.gate_nmos, vdd)
    adiabatic = sum(terms[f"stage{index}"] for index in (1, 2, 3)) + terms["leakage"] + terms["cmos"]
    terms["ones"] = adiabatic + reset
    terms["alternating"] = adiabatic + reset + changes
    return terms


def energy_ratio(stages, corner, frequency=FREQUENCY):
    terms = driver_energy(stages, corner, frequency)
    return max(terms["ones"], terms["alternating"]) / (LOAD_CAPACITANCE * corner.vdd**2)


# Logic-0 level from the width sweeps of the last stage


def read_sweep(path):
    """The rows of a stage-3 width sweep: {(width_um, corner, figure): value}; comment lines start with #."""
    found = {}
    with open(path) as handle:
        lines = [line for line in handle if not line.startswith("#")]
    reader = csv.DictReader(lines)
    if reader.fieldnames != ["pair", "width_um", "corner", "figure", "value"]:
        raise ValueError(f"{path}: columns {reader.fieldnames} are not those of a width sweep")
    for number, row in enumerate(reader, 2):
        try:
            key = (float(row["width_um"]), row["corner"], row["figure"])
            found[key] = float(row["value"])
        except (TypeError, ValueError):
            raise ValueError(f"{path}: garbled row {number}: {row}") from None
    if not found:
        raise ValueError(f"{path} holds no sweep rows")
    return found


def interpolate(sweep, width, corner, figure):
    points = sorted((key[0], value) for key, value in sweep.items() if key[1:] == (corner, figure))
    widths = [point[0] for point in points]
    if len(points) < 2 or not widths[0] - 1e-9 <= width <= widths[-1] + 1e-9:
        raise ValueError(f"{width} um is outside the sweep of {figure} at {corner} ({widths})")
    return float(np.interp(width, widths, [point[1] for point in points]))


@dataclass(frozen=True)
class LevelModel:
    """The logic-0 level at a corner and figure as the base design's level plus the change of each swept pair."""

    sweeps: dict
    base: Stage

    def level(self, stage, corner="ff", figure="zero_mv_1mhz"):
        base = self.base
        level = interpolate(self.sweeps["clamp"], base.clamp.width_um, corner, figure)
        for role in ("charge", "discharge", "clamp"):
            sweep = self.sweeps[role]
            level += interpolate(sweep, getattr(stage, role).width_um, corner, figure)
            level -= interpolate(sweep, getattr(base, role).width_um, corner, figure)
        return level


def load_level_model(folder=SWEEPS, base=None):
    sweeps = {role: read_sweep(Path(folder) / f"{role}.csv") for role in ("charge", "discharge", "clamp")}
    return LevelModel(sweeps, base or Stage(device("charge", 1), device("discharge", 8), device("clamp", 12)))


# Area


def device_span_um(item):
    """Activ span of a kit MOS: 0.51 um of pitch a finger and 0.3 um of end contact."""
    return item.fingers * 0.51 + 0.3


def stage_area_um2(stage):
    """Drawn area of a stage: both rows in their rings beside each other, under nine Metal3 tracks."""
    nmos = [stage.charge, stage.charge, stage.discharge, stage.discharge] + ([stage.holder] * 2 if stage.holder else [])
    pmos = [stage.clamp, stage.clamp]
    rows = 0.0
    for row in (nmos, pmos):
        rows += sum(max(device_span_um(item), 1.5) for item in row) + 0.8 * (len(row) - 1) + 2 * (0.8 + 0.36)
    width = rows + 1.5 + 1.0
    finger = max(item.width_um / item.fingers for item in nmos + pmos)
    height = finger + 0.6 + 2 * (0.8 + 0.36) + 1.0 + 3 * 1.05 + 6 * 0.65 + 8 * 0.3
    return width * height


def driver_area_um2(stages):
    return sum(stage_area_um2(stages[index]) for index in (1, 2, 3)) + CMOS_AREA_UM2


# Search


@dataclass(frozen=True)
class Bounds:
    area_um2: float
    clamp_um: float
    logic0_mv: float
    peak_ratio: float


def faults(stages, level_model, bounds):
    """Each bound that a sizing misses, in words; empty when it meets them all."""
    found = []
    area = driver_area_um2(stages)
    if area > bounds.area_um2:
        found.append(f"area {area:.0f} um2 over {bounds.area_um2:.0f}")
    clamp = stages[3].clamp.width_um
    if clamp > bounds.clamp_um + 1e-9:
        found.append(f"clamp {clamp:g} um over {bounds.clamp_um:g}")
    for figure in ("zero_mv_1mhz", "zero_mv", "zero_mv_50mhz"):
        level = level_model.level(stages[3], "ff", figure)
        if level > bounds.logic0_mv:
            found.append(f"{figure} {level:.1f} mV at ff over {bounds.logic0_mv:g}")
    return found


def peak_faults(stages, corners, least):
    """Each corner where the stage-3 rail swings less than least times VDD in the lagging-rail model."""
    found = []
    for corner in corners:
        swing = rail(3, stages, corner)[1]
        if swing < least:
            found.append(f"stage-3 swing {swing:.4f} at {corner.name} under {least:g}")
    return found


def worst_ratio(stages, corners):
    """The largest energy ratio over the corners, with the corner's name."""
    ratios = [(energy_ratio(stages, corner), corner.name) for corner in corners]
    return max(ratios)


def candidates(widths):
    small = [Stage(device("charge", a), device("discharge", b), device("clamp", c), device("holder", 1)) for a, b, c in itertools.product(*widths["small"])]
    last = [Stage(device("charge", a), device("discharge", b), device("clamp", c)) for a, b, c in itertools.product(*widths["last"])]
    return small, last


def choose(corners, level_model, bounds, widths):
    """The sizing with the least worst-corner energy ratio that meets every bound, and the number of sizings tried."""
    small, last = candidates(widths)
    best = None
    tried = 0
    for first, second, third in itertools.product(small, small, last):
        stages = {1: first, 2: second, 3: third}
        tried += 1
        if faults(stages, level_model, bounds) or peak_faults(stages, corners, bounds.peak_ratio):
            continue
        ratio, corner = worst_ratio(stages, corners)
        if best is None or ratio < best[0]:
            best = (ratio, corner, stages)
    if best is None:
        raise ValueError(f"none of {tried} sizings meets the bounds {bounds}")
    return best, tried


# Golden schematics


def schematic_text(index, stage, command):
    lines = [
        f"* Adiabatic driver stage {index}",
        f"* Generated by {command}; edit the sizing, not this file.",
        f".subckt stage{index} PHI OT OF CT CF DT DF VDD VSS",
    ]
    groups = [
        ("charge", "charge from the stage before" if index < 3 else "charge from stage 2"),
        ("discharge", "discharge from the stage after" if index < 3 else "discharge and per-period reset from the register"),
        ("clamp", "clamp, gated by the other rail"),
    ]
    if stage.holder:
        groups.append(("holder", "holder, gated by the other rail"))
    for role, comment in groups:
        item = getattr(stage, role)
        lines += ["", f"* {comment}"]
        for rail, other in (("T", "F"), ("F", "T")):
            name = f"{ROLES[role]}_{rail}"
            if role == "charge":
                nets = f"PHI C{rail} O{rail} VSS"
            elif role == "discharge":
                nets = f"PHI D{rail} O{rail} VSS"
            elif role == "clamp":
                nets = f"O{rail} O{other} PHI VDD"
            else:
                nets = f"O{rail} O{other} VSS VSS"
            lines.append(f"{name} {nets} {MODELS[KINDS[role]]} w={item.width_um:g}u l=0.13u ng={item.fingers}")
    lines += ["", f".ends stage{index}", ""]
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m adiabatic.sizing")
    parser.add_argument("tables", type=Path, help="folder of python -m adiabatic.resistance")
    parser.add_argument("--write", action="store_true", help="write the chosen sizes into cells/")
    options = parser.parse_args(arguments)

    try:
        with open(LIMITS, "rb") as handle:
            known = {row["name"]: row for row in tomllib.load(handle)["corner"]}
        corners = [load_corner(options.tables, name, known[name]["vdd"]) for name in ENERGY_CORNERS]
        level_model = load_level_model()
        bounds = Bounds(limit("driver_area"), CLAMP_BOUND_UM, limit("logic0_level_1mhz") - LOGIC0_MARGIN_MV - EXTRACTION_ALLOWANCE_MV, limit("logic1_peak", "min"))
        widths = {
            "small": ([1], [1, 2], [1, 2]),
            "last": ([1, 2], list(range(4, 25, 2)), list(range(8, 25, 2))),
        }
        (ratio, corner, stages), tried = choose(corners, level_model, bounds, widths)
    except (OSError, ValueError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1

    # Report the choice at every corner of the specification
    print(f"tried {tried} sizings; worst energy ratio {ratio:.4f} at {corner}")
    for index, stage in stages.items():
        print(f"stage {index}: {stage}")
    reported = corners + [load_corner(options.tables, name, row["vdd"]) for name, row in known.items() if name not in ENERGY_CORNERS]
    for item in reported:
        terms = driver_energy(stages, item)
        scale = LOAD_CAPACITANCE * item.vdd**2
        shares = ", ".join(f"{key} {value / scale:.4f}" for key, value in terms.items())
        print(f"{item.name}: {shares}")
    for figure in ("zero_mv_1mhz", "zero_mv", "zero_mv_50mhz"):
        print(f"ff {figure}: {level_model.level(stages[3], 'ff', figure):.1f} mV (bound {bounds.logic0_mv:g})")
    print(f"area {driver_area_um2(stages):.0f} um2 (bound {bounds.area_um2:g}); clamp {stages[3].clamp.width_um:g} um (bound {bounds.clamp_um:g})")

    if options.write:
        command = "python -m adiabatic.sizing " + " ".join(arguments if arguments is not None else sys.argv[1:])
        for index, stage in stages.items():
            path = ROOT / "cells" / f"stage{index}.spice"
            path.write_text(schematic_text(index, stage, command))
            print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
