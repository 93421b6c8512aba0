# Figures of the power clock's energy study
#
#   python3 benches/clock_energy_post.py NAME [FOLDER]
#
# NAME is the deck (clock_energy or clock_energy_pair), and FOLDER defaults to $SIGNOFF_DIR.

import math
import os
import sys
from pathlib import Path

import numpy as np

from clock_post import BenchError, check_end, read_columns
from make_clock_energy import DECK_NAMES, LOADS, columns, parts, shared

CYCLES = 10
SETTLING_CYCLES = 10
SUM_TOLERANCE = 0.01
SETTLED_SPREAD = 0.01
BIT_COUNTS = (1, 2, 4, 8, 16)
PARAMETERS = ("vdd", "freq", "stop", "step", "maxstep", "copies") + tuple(f"cphi{phase}" for phase in LOADS)
OPERATING_POINT = tuple(f"dc_tank{phase}" for phase in LOADS)

# Allow for rounding in the period count of the deck's stop time
TIME_TOLERANCE = 1e-9


# Input files
def read_values(path, names, prefix=""):
    """The "NAME = number" lines of a file, each of the given names exactly once and positive."""
    if not path.is_file():
        raise BenchError(f"{path} is missing; the deck writes it during its run")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split("=")
        if len(fields) != 2 or not fields[0].strip().startswith(prefix):
            raise BenchError(f"{path}:{number}: unparsed line {line!r}")
        name = fields[0].strip()[len(prefix):]
        if name not in names:
            raise BenchError(f"{path}:{number}: unknown name {fields[0].strip()!r}")
        if name in values:
            raise BenchError(f"{path}:{number}: {name} is given twice")
        try:
            value = float(fields[1])
        except ValueError:
            raise BenchError(f"{path}:{number}: {fields[1].strip()!r} is no number") from None
        if not math.isfinite(value) or value <= 0:
            raise BenchError(f"{path}:{number}: {name} = {value} must be finite and positive")
        values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"{path}: no {', '.join(missing)}")
    return values


def read_waveforms(path, names):
    return read_columns(path, names)


# Figures
def figures(waves, parameters, currents):
    copies = round(parameters["copies"])
    vdd, period = parameters["vdd"], 1 / parameters["freq"]
    time = waves["time"]
    check_end(time, parameters)

    # Average over the last cycles, after the lock has settled
    end = time[-1]
    start = end - CYCLES * period
    if start < SETTLING_CYCLES * period * (1 - TIME_TOLERANCE):
        raise BenchError(
            f"the run ends at {end * 1e6:.6g} us, so its last {CYCLES} periods start before {SETTLING_CYCLES}"
            f" periods of settling"
        )

    def per_period(column):
        energy = waves[column]
        return (np.interp(end, time, energy) - np.interp(start, time, energy)) / CYCLES * 1e12

    found = {}
    energy = {part: per_period(f"energy_{part}") for part in parts()}
    for part in parts():
        found[f"{part}_pj"] = energy[part]

    # Split each tank into its operating-point current and the rest
    for phase in LOADS:
        direct = vdd * currents[f"dc_tank{phase}"] * period * 1e12
        found[f"tank{phase}_dc_pj"] = direct
        found[f"tank{phase}_switching_pj"] = energy[f"tank{phase}"] - direct

    # Total each window
    for phase in LOADS:
        found[f"w{phase}_pj"] = sum(value for part, value in energy.items() if part.startswith(f"w{phase}_"))

    # Group the parts that stay and the parts that scale with the bits
    shared_energy = sum(value for part, value in energy.items() if shared(part))
    scaled_energy = sum(value for part, value in energy.items() if not shared(part))
    total = shared_energy + scaled_energy
    found["shared_pj"] = shared_energy
    found["scaled_pj"] = scaled_energy
    found["parts_pj"] = total
    found["per_bit_pj"] = total / copies
    found["clk_pj"] = per_period("energy_clk")

    # Check that the parts' total has settled over the window
    bounds = start + period * np.arange(CYCLES + 1)
    running = sum(np.interp(bounds, time, waves[f"energy_{part}"]) for part in parts())
    each = np.diff(running)
    drift = (each[-1] - each[0]) / each.mean()
    if abs(drift) > SETTLED_SPREAD:
        raise BenchError(
            f"the parts draw {each[0] * 1e12:.6g} pJ in the first of the last {CYCLES} periods and"
            f" {each[-1] * 1e12:.6g} pJ in the last, {drift:+.2%}, so the run stops before the energy settles"
        )
    found["drift_pct"] = 100 * drift

    # Compare the parts with the whole cell, or the energy per bit with a clock for one bit
    whole = per_period("energy_whole")
    if whole <= 0:
        raise BenchError(f"the whole cell draws {whole:.6g} pJ a period, so the parts cannot be compared with it")
    if copies == 1:
        found["whole_pj"] = whole
        found["sum_error_pct"] = 100 * (total - whole) / whole
        for bits in BIT_COUNTS:
            found[f"per_bit_n{bits}_pj"] = shared_energy / bits + scaled_energy
    else:
        found["single_pj"] = whole
        found["per_bit_saving_pct"] = 100 * (whole - total / copies) / whole

    # Give C VDD^2 of each load
    for phase in LOADS:
        found[f"cv2_phi{phase}_pj"] = parameters[f"cphi{phase}"] * vdd**2 * 1e12
    found["cv2_pj"] = sum(found[f"cv2_phi{phase}_pj"] for phase in LOADS)

    # Give the span of each phase
    inside = (time >= start) & (time <= end)
    for phase in LOADS:
        voltage = waves[f"v(phi{phase})"][inside]
        found[f"phi{phase}_min_mv"] = voltage.min() * 1e3
        found[f"phi{phase}_max_mv"] = voltage.max() * 1e3
    return found


def sum_problem(found):
    error = found.get("sum_error_pct")
    if error is not None and abs(error) > 100 * SUM_TOLERANCE:
        return (
            f"the parts add up to {found['parts_pj']:.6g} pJ and the whole cell draws {found['whole_pj']:.6g} pJ,"
            f" {error:+.3f}%, beyond {SUM_TOLERANCE:.0%}"
        )
    return None


def main(arguments):
    names = {name: copies for copies, name in DECK_NAMES.items()}
    if not 1 <= len(arguments) <= 2 or arguments[0] not in names:
        print(f"usage: clock_energy_post.py {'|'.join(names)} [FOLDER]", file=sys.stderr)
        return 2
    name = arguments[0]
    folder = arguments[1] if len(arguments) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"error: {name}: no FOLDER given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    folder = Path(folder)
    print(f"{name}: reading {folder}", file=sys.stderr)
    try:
        parameters = read_values(folder / f"{name}_parameters.txt", PARAMETERS, prefix="deck_")
        if parameters["copies"] != names[name]:
            raise BenchError(f"the parameters give copies = {parameters['copies']:g}, but {name} places {names[name]}")
        currents = read_values(folder / f"{name}_op.txt", OPERATING_POINT)
        waves = read_waveforms(folder / f"{name}.txt", columns(names[name]))
        found = figures(waves, parameters, currents)
    except BenchError as error:
        print(f"error: {name}: {error}", file=sys.stderr)
        return 1
    for figure, value in found.items():
        print(f"{figure} = {value:.6g}")
    problem = sum_problem(found)
    if problem:
        print(f"error: {name}: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
