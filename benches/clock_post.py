# Figures of the power-clock bench
#
#   python3 benches/clock_post.py [FOLDER]
#
# FOLDER defaults to $SIGNOFF_DIR, where the deck leaves clock.txt (wrdata) and clock_parameters.txt.
# Any fault in the data ends the script with a message and a non-zero exit, before any figure is printed.

import math
import os
import sys
from pathlib import Path

import numpy as np

COLUMNS = ("time", "v(phi3)", "i(vvdd)")
PARAMETERS = ("vdd", "stop", "step")
SETTLED_CYCLES = 10
SETTLED_SPREAD = 0.01
STARTUP_FRACTION = 0.9

# Below 10 mV peak to peak the tank is ringing down from the kick, not oscillating
MINIMUM_SWING = 0.010
MINIMUM_CYCLES = 20

# Allow for rounding when the last sample is compared with the stop time
END_TOLERANCE = 1e-9


class BenchError(Exception):
    pass


# Input files
def read_parameters(path):
    """The deck's parameters from its "deck_NAME = number" lines."""
    if not path.is_file():
        raise BenchError(f"{path} is missing; the deck writes it after its run")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        parts = line.split("=")
        if len(parts) != 2 or not parts[0].strip().startswith("deck_"):
            raise BenchError(f"{path}:{number}: unparsed line {line!r}")
        name = parts[0].strip()[len("deck_"):]
        try:
            value = float(parts[1])
        except ValueError:
            raise BenchError(f"{path}:{number}: {parts[1].strip()!r} is no number") from None
        if not math.isfinite(value) or value <= 0:
            raise BenchError(f"{path}:{number}: {name} = {value} must be finite and positive")
        values[name] = value
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise BenchError(f"{path}: no {', '.join(missing)}")
    return values


def read_columns(path, names):
    """The wrdata columns of the named header, by name, with time rising."""
    if not path.is_file():
        raise BenchError(f"{path} is missing; the deck writes it after its run")
    lines = path.read_text().splitlines()
    if not lines or tuple(lines[0].split()) != tuple(names):
        raise BenchError(f"{path}: header is {lines[0].split() if lines else 'empty'}, not {list(names)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(names):
            raise BenchError(f"{path}:{number}: {len(fields)} fields, not {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise BenchError(f"{path}:{number}: unparsed line {line!r}") from None
    data = np.array(rows)
    if len(data) < 2 or not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: too few rows or a number that is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise BenchError(f"{path}: time does not increase")
    return {name: data[:, index] for index, name in enumerate(names)}


def read_waveforms(path):
    columns = read_columns(path, COLUMNS)
    return columns["time"], columns["v(phi3)"], -columns["i(vvdd)"]


def check_end(time, parameters):
    """Refuse a run whose last sample falls short of the deck's stop time by more than one output step."""
    stop, step = parameters["stop"], parameters["step"]
    if time[-1] < stop - step - END_TOLERANCE * stop:
        raise BenchError(
            f"the run ends at {time[-1] * 1e6:.6g} us, more than one step of {step * 1e9:.4g} ns before the deck's"
            f" stop time of {stop * 1e6:.6g} us, so the simulation was cut short"
        )


# Figures
def crossings(time, voltage, level, rising):
    """Times where the voltage passes the level in one direction, interpolated between samples."""
    if rising:
        index = np.nonzero((voltage[:-1] < level) & (voltage[1:] >= level))[0]
    else:
        index = np.nonzero((voltage[:-1] > level) & (voltage[1:] <= level))[0]
    fraction = (level - voltage[index]) / (voltage[index + 1] - voltage[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def rising_crossings(time, voltage, level):
    return crossings(time, voltage, level, rising=True)


def largest_size(values):
    """The largest magnitude among the values and the signed value that has it."""
    signed = values[np.abs(values).argmax()]
    return abs(signed), signed


def figures(time, voltage, current, vdd):
    # Find the midline from the last quarter
    tail = time >= time[0] + 0.75 * (time[-1] - time[0])
    swing = voltage[tail].max() - voltage[tail].min()
    if swing < MINIMUM_SWING:
        raise BenchError(f"PHI3 swings {swing * 1e3:.2f} mV peak to peak at the end, so the tank does not oscillate")
    middle = 0.5 * (voltage[tail].max() + voltage[tail].min())

    # Split into cycles at rising crossings
    crossings = rising_crossings(time, voltage, middle)
    if len(crossings) < MINIMUM_CYCLES + 1:
        raise BenchError(f"{len(crossings)} rising crossings of {middle:.4f} V, fewer than {MINIMUM_CYCLES + 1}")
    cycles = []
    for start, end in zip(crossings[:-1], crossings[1:]):
        inside = (time >= start) & (time <= end)
        cycles.append((start, end, voltage[inside].min(), voltage[inside].max()))

    # Check that the last cycles have settled
    last = cycles[-SETTLED_CYCLES:]
    swings = np.array([high - low for _, _, low, high in last])
    settled = swings.mean()
    if swings.max() - swings.min() > SETTLED_SPREAD * settled:
        raise BenchError(
            f"the last {SETTLED_CYCLES} cycles swing {swings.min() * 1e3:.2f} to {swings.max() * 1e3:.2f} mV,"
            f" more than {SETTLED_SPREAD:.0%} apart, so the run stops before the amplitude settles"
        )
    first, end = last[0][0], last[-1][1]

    # Take start-up at the end of the first cycle at 90% of the settled swing
    startup = next(stop for _, stop, low, high in cycles if high - low >= STARTUP_FRACTION * settled)

    # Average the supply over the settled cycles
    window = (time >= first) & (time <= end)
    supply = np.trapezoid(current[window], time[window]) / (time[window][-1] - time[window][0])
    frequency = SETTLED_CYCLES / (end - first)
    return {
        "freq_mhz": frequency / 1e6,
        "startup_us": startup * 1e6,
        "phi3_min": min(low for _, _, low, _ in last),
        "phi3_max": max(high for _, _, _, high in last),
        "amp_phi3": settled,
        "supply_ua": supply * 1e6,
        "energy_pj": supply * vdd / frequency * 1e12,
    }


def main(arguments):
    if len(arguments) > 1:
        print("usage: clock_post.py [FOLDER]", file=sys.stderr)
        return 2
    folder = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: clock: no FOLDER given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    folder = Path(folder)
    try:
        parameters = read_parameters(folder / "clock_parameters.txt")
        time, voltage, current = read_waveforms(folder / "clock.txt")
        check_end(time, parameters)
        found = figures(time, voltage, current, parameters["vdd"])
    except BenchError as error:
        print(f"error: clock: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
