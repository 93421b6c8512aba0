# Figures of the driver benches from their waveforms
#
#   python3 benches/driver_post.py energy|prbs|charge|system [FOLDER]
#
# FOLDER defaults to $SIGNOFF_DIR. The deck leaves BENCH.txt (wrdata) and BENCH_parameters.txt there.
# Any fault in the data ends the script with a message and a non-zero exit, before any figure is printed.

import bisect
import math
import os
import sys
from pathlib import Path

from driver_patterns import SETTLING_PERIODS, energy_window, measured_bits, output_window, pattern, spans

LOAD = 2.00e-12
PHASES = (1, 2, 3, 4)
SPREAD_PHASES = (1, 2, 3)
FAILED_SPREAD = 1000.0
WARM_UP_BITS = 2

# A whole or half period resampled at period/500 holds 500 or 250 samples
MINIMUM_SAMPLES = 100

# The supply and phase integrals must add up to the total within this part of C V^2 in every window
SOURCE_TOLERANCE = 1e-4

COLUMNS = (
    "time",
    "v(d)",
    "v(clk)",
    "v(phi1)",
    "v(phi2)",
    "v(phi3)",
    "v(phi4)",
    "v(out)",
    "v(outb)",
    "charge_phi1",
    "charge_phi2",
    "charge_phi3",
    "charge_phi4",
    "energy",
)
SOURCE_COLUMNS = {"energy": ("energy_vdd", "energy_phases")}
SYSTEM_COLUMNS = ("time", "v(d)", "v(clk)", "v(clkq)", "v(phi1)", "v(phi2)", "v(phi3)", "v(phi4)", "v(out)", "v(outb)", "energy_vdd")
PARAMETERS = {
    "energy": ("freq", "vdd", "run_length", "clock_lead", "phase_offset"),
    "prbs": ("freq", "vdd", "clock_lead", "phase_offset"),
    "charge": ("freq", "vdd", "clock_lead", "phase_offset"),
    "system": ("freq", "vdd", "run_length", "clock_lead", "phase_offset"),
}


class BenchError(Exception):
    pass


# Input files
def read_parameters(path, names):
    """The deck's parameters from its "deck_NAME = number" lines."""
    if not path.is_file():
        raise BenchError(f"{path} is missing; the deck writes it after its run")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        name, equals, rest = line.partition("=")
        name = name.strip()
        if not equals or not name.startswith("deck_"):
            raise BenchError(f"{path}:{number}: unreadable line: {line.strip()}")
        try:
            value = float(rest)
        except ValueError:
            raise BenchError(f"{path}:{number}: {name} is not a number: {rest.strip()}") from None
        if not math.isfinite(value):
            raise BenchError(f"{path}:{number}: {name} is not finite")
        values[name[len("deck_") :]] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"{path} lacks {', '.join(missing)}")
    if values["freq"] <= 0 or values["vdd"] <= 0:
        raise BenchError(f"{path}: freq {values['freq']:g} and vdd {values['vdd']:g} must both be positive")
    return values


def read_waveforms(path, names=COLUMNS):
    """The wrdata columns by name, each a list of floats, with time rising."""
    if not path.is_file():
        raise BenchError(f"{path} is missing; the deck writes it after its run")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise BenchError(f"{path} holds no data rows")
    header = [name.lower() for name in lines[0]]
    missing = [name for name in names if name not in header]
    if missing:
        raise BenchError(f"{path} lacks the columns {', '.join(missing)}")
    positions = {name: header.index(name) for name in names}
    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(header):
            raise BenchError(f"{path}:{number}: {len(fields)} fields where the header has {len(header)}")
        for name, position in positions.items():
            try:
                value = float(fields[position])
            except ValueError:
                raise BenchError(f"{path}:{number}: {name} is not a number: {fields[position]}") from None
            if not math.isfinite(value):
                raise BenchError(f"{path}:{number}: {name} is not finite")
            columns[name].append(value)
    times = columns["time"]
    for index in range(1, len(times)):
        if times[index] <= times[index - 1]:
            raise BenchError(f"{path}:{index + 2}: time {times[index]:g} does not rise")
    return columns


# Windows
class Waveforms:
    def __init__(self, columns, period, label):
        self.columns = columns
        self.times = columns["time"]
        self.period = period
        self.label = label
        self.windows = 0

    def span(self, start, stop, what):
        """Index range of the samples inside [start, stop], refused when outside the run or too sparse."""
        tolerance = 1e-6 * self.period
        if start < self.times[0] - tolerance or stop > self.times[-1] + tolerance:
            raise BenchError(
                f"{self.label}: {what} [{start:.6g}, {stop:.6g}] s lies outside the simulated time "
                f"[{self.times[0]:.6g}, {self.times[-1]:.6g}] s"
            )
        first = bisect.bisect_left(self.times, start - tolerance)
        last = bisect.bisect_right(self.times, stop + tolerance)
        if last - first < MINIMUM_SAMPLES:
            raise BenchError(f"{self.label}: {what} holds {last - first} samples, fewer than {MINIMUM_SAMPLES}")
        self.windows += 1
        return first, last

    def value_at(self, name, time, what):
        """A column interpolated at time, refused when the neighbouring samples are over period/100 apart."""
        tolerance = 1e-6 * self.period
        if time < self.times[0] - tolerance or time > self.times[-1] + tolerance:
            raise BenchError(f"{self.label}: {what} at {time:.6g} s lies outside the simulated time")
        index = min(max(bisect.bisect_left(self.times, time), 1), len(self.times) - 1)
        before, after = self.times[index - 1], self.times[index]
        if after - before > self.period / 100:
            raise BenchError(f"{self.label}: {what} at {time:.6g} s falls between samples {after - before:.3g} s apart")
        values = self.columns[name]
        fraction = min(max((time - before) / (after - before), 0.0), 1.0)
        return values[index - 1] + fraction * (values[index] - values[index - 1])

    def maximum(self, name, start, stop, what):
        first, last = self.span(start, stop, what)
        return max(self.columns[name][first:last])

    def change(self, name, start, stop, what):
        """The change of a running integral over [start, stop], both ends interpolated."""
        self.span(start, stop, what)
        return self.value_at(name, stop, what) - self.value_at(name, start, what)


def interpolate(times, values, time):
    index = min(max(bisect.bisect_left(times, time), 1), len(times) - 1)
    t0, t1 = times[index - 1], times[index]
    fraction = min(max((time - t0) / (t1 - t0), 0.0), 1.0)
    return values[index - 1] + fraction * (values[index] - values[index - 1])


def check_stimulus(waves, bits, parameters):
    """Refuse data whose D, read at each capture edge nT - clock_lead, is not the bench's pattern."""
    period, vdd = 1 / parameters["freq"], parameters["vdd"]
    wrong = []
    for number, bit in enumerate(bits, 1):
        level = waves.value_at("v(d)", number * period - parameters["clock_lead"], f"D of bit {number}")
        if (level > vdd / 2) != bool(bit):
            wrong.append(number)
    if wrong:
        shown = ", ".join(map(str, wrong[:8]))
        raise BenchError(f"{waves.label}: D differs from the pattern at {len(wrong)} bits ({shown})")


def levels(waves, bits, period, offset):
    """Lowest logic-1 peak and highest logic-0 level over every bit past the warm-up, each with its bit."""
    lowest_peak, highest_zero = (math.inf, 0), (-math.inf, 0)
    for number in range(WARM_UP_BITS + 1, len(bits) + 1):
        carrying, idle = ("v(out)", "v(outb)") if bits[number - 1] else ("v(outb)", "v(out)")
        window = output_window(number, period, offset)
        lowest_peak = min(lowest_peak, (waves.maximum(carrying, *window, f"{carrying} of bit {number}"), number))
        highest_zero = max(highest_zero, (waves.maximum(idle, *window, f"{idle} of bit {number}"), number))
    print(f"{waves.label}: lowest logic-1 peak at bit {lowest_peak[1]}, highest logic-0 level at bit {highest_zero[1]}")
    return lowest_peak, highest_zero


# Benches
def energy(waves, parameters):
    run_length = parameters["run_length"]
    if run_length != int(run_length) or run_length <= SETTLING_PERIODS:
        raise BenchError(f"energy: run_length {run_length:g} is not a whole number above {SETTLING_PERIODS}")
    run_length = int(run_length)
    bits = pattern("energy", run_length)
    check_stimulus(waves, bits, parameters)
    period, vdd, offset = 1 / parameters["freq"], parameters["vdd"], parameters["phase_offset"]

    # Take the energy of whole periods past the settling of each group, PHI4 minimum to minimum
    cv2 = LOAD * vdd**2
    windows = []
    for name, measured in measured_bits(run_length).items():
        for number in measured:
            window = energy_window(number, period, offset)
            what = f"energy of bit {number}"
            total, supply, phases = (waves.change(column, *window, what) / cv2 for column in ("energy", *SOURCE_COLUMNS["energy"]))

            # Refuse energy that no driver can draw, as a sign slip in an integral would give
            # The phases' share is left unchecked. It is only 0.0036 C V^2 at tt and 1 MHz, and the gates
            # driven from VDD couple charge into the phase rails, so a legal period could read zero or less.
            if total <= 0:
                raise BenchError(f"energy: bit {number}: the period takes {total:.6g} C V^2 from all sources, at or below zero")
            if supply <= 0:
                raise BenchError(f"energy: bit {number}: VDD gives {supply:.6g} C V^2 to the CMOS part, at or below zero")
            if abs(supply + phases - total) > SOURCE_TOLERANCE:
                raise BenchError(
                    f"energy: bit {number}: VDD {supply:.6g} and phases {phases:.6g} C V^2 do not add up to the total {total:.6g}"
                )
            windows.append((total, number, name, supply, phases))
        group = [window for window in windows if window[2] == name]
        worst = max(group)
        print(
            f"energy: {name} group, {len(group)} periods, worst {worst[0]:.6g} C V^2 at bit {worst[1]}, "
            f"mean {sum(window[0] for window in group) / len(group):.6g}"
        )
    for total, number, name, supply, phases in windows:
        print(f"energy: bit {number} ({name}) {total:.6g} C V^2, VDD {supply:.6g}, phases {phases:.6g}")
    worst = max(windows)
    print(f"energy: ratio from bit {worst[1]} of the {worst[2]} group")

    lowest_peak, highest_zero = levels(waves, bits, period, offset)
    return {
        "ratio": worst[0],
        "vdd_share": worst[3],
        "phase_share": worst[4],
        "ratio_mean": sum(window[0] for window in windows) / len(windows),
        "peak_ratio": lowest_peak[0] / vdd,
        "zero_mv": highest_zero[0] * 1e3,
    }


def prbs(waves, parameters):
    bits = pattern("prbs")
    check_stimulus(waves, bits, parameters)
    period, vdd, offset = 1 / parameters["freq"], parameters["vdd"], parameters["phase_offset"]

    # Sample both rails at the PHI3 peak of each PRBS bit, inside its simulated output cycle
    errors = 0
    margin = math.inf
    for number in spans("prbs")["prbs"]:
        waves.span(*output_window(number, period, offset), f"output cycle of bit {number}")
        when = number * period + period + offset
        carrying, idle = ("v(out)", "v(outb)") if bits[number - 1] else ("v(outb)", "v(out)")
        high = waves.value_at(carrying, when, f"{carrying} of bit {number}")
        low = waves.value_at(idle, when, f"{idle} of bit {number}")
        if not (high > vdd / 2 and low < vdd / 2):
            errors += 1
            print(f"prbs: bit {number} ({bits[number - 1]}) read {high:.4g} V on {carrying} and {low:.4g} V on {idle}")
        margin = min(margin, (high - vdd / 2) / vdd, (vdd / 2 - low) / vdd)
    print(f"prbs: sampled {len(spans('prbs')['prbs'])} bits at the PHI3 peak")
    return {"errors": errors, "margin": margin}


def charge(waves, parameters):
    bits = pattern("charge")
    check_stimulus(waves, bits, parameters)
    period, offset = 1 / parameters["freq"], parameters["phase_offset"]

    # Take each phase's charge on its rising half-period, one per cycle past the warm-up
    charges = {}
    for phase in PHASES:
        charges[phase] = []
        for number in range(WARM_UP_BITS + 1, len(bits) + 1):
            start = number * period + (phase - 1) * period / 4 + offset
            charges[phase].append(waves.change(f"charge_phi{phase}", start, start + period / 2, f"PHI{phase} charge of bit {number}"))

    # Give each pattern group's cycles, and the groups that hold the lowest and the highest cycle
    numbers = list(range(WARM_UP_BITS + 1, len(bits) + 1))
    group_of = {number: name for name, span in spans("charge").items() for number in span}
    for phase in PHASES:
        values = charges[phase]
        for name in spans("charge"):
            inside = [value for number, value in zip(numbers, values) if group_of[number] == name]
            if inside:
                print(
                    f"charge: PHI{phase} {name} group, {len(inside)} cycles, mean {sum(inside) / len(inside) * 1e15:.6g} fC, "
                    f"{min(inside) * 1e15:.6g} to {max(inside) * 1e15:.6g} fC"
                )
        low = min(range(len(values)), key=lambda index: (values[index], index))
        high = max(range(len(values)), key=lambda index: (values[index], -index))
        print(
            f"charge: PHI{phase} lowest cycle at bit {numbers[low]} ({group_of[numbers[low]]} group), "
            f"highest at bit {numbers[high]} ({group_of[numbers[high]]} group)"
        )

    # Spread each phase against its own mean
    spreads = []
    for phase in SPREAD_PHASES:
        values = charges[phase]
        mean = sum(values) / len(values)
        if mean <= 0:
            print(f"error: PHI{phase} delivers a mean charge of {mean * 1e15:.4g} fC per cycle, so its spread is undefined")
            spreads.append(FAILED_SPREAD)
            continue
        spread = (max(values) - min(values)) / mean * 100
        print(
            f"charge: PHI{phase} mean {mean * 1e15:.6g} fC, cycles {min(values) * 1e15:.6g} to "
            f"{max(values) * 1e15:.6g} fC, spread {spread:.4g}% over {len(values)} cycles"
        )
        spreads.append(spread)
    phi4 = charges[4]
    return {"spread_pct": max(spreads), "phi4_fc": sum(phi4) / len(phi4) * 1e15}


def system(waves, parameters):
    run_length = parameters["run_length"]
    if run_length != int(run_length) or run_length <= SETTLING_PERIODS:
        raise BenchError(f"system: run_length {run_length:g} is not a whole number above {SETTLING_PERIODS}")
    bits = pattern("energy", int(run_length))
    check_stimulus(waves, bits, parameters)
    period, vdd, offset = 1 / parameters["freq"], parameters["vdd"], parameters["phase_offset"]

    # Take the supply's energy over the same whole periods as the energy bench
    energies = []
    for name, measured in measured_bits(int(run_length)).items():
        for number in measured:
            taken = waves.change("energy_vdd", *energy_window(number, period, offset), f"energy of bit {number}")
            if taken <= 0:
                raise BenchError(f"system: bit {number}: the supply gives {taken * 1e12:.6g} pJ, at or below zero")
            print(f"system: bit {number} ({name}) {taken * 1e12:.6g} pJ, {taken / (LOAD * vdd**2):.6g} C V^2")
            energies.append(taken)

    lowest_peak, highest_zero = levels(waves, bits, period, offset)
    mean = sum(energies) / len(energies)
    return {
        "energy_pj": mean * 1e12,
        "energy_ratio": mean / (LOAD * vdd**2),
        "peak_ratio": lowest_peak[0] / vdd,
        "zero_mv": highest_zero[0] * 1e3,
    }


BENCHES = {"energy": energy, "prbs": prbs, "charge": charge, "system": system}


def main(arguments):
    if len(arguments) not in (1, 2) or arguments[0] not in BENCHES:
        print(f"usage: driver_post.py {'|'.join(BENCHES)} [FOLDER]", file=sys.stderr)
        return 2
    bench = arguments[0]
    folder = arguments[1] if len(arguments) == 2 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"error: {bench}: no FOLDER given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    folder = Path(folder)
    try:
        parameters = read_parameters(folder / f"{bench}_parameters.txt", PARAMETERS[bench])
        names = SYSTEM_COLUMNS if bench == "system" else COLUMNS + SOURCE_COLUMNS.get(bench, ())
        columns = read_waveforms(folder / f"{bench}.txt", names)
        print(f"{bench}: read {len(columns['time'])} samples to {columns['time'][-1]:.6g} s at {parameters['freq']:g} Hz")
        waves = Waveforms(columns, 1 / parameters["freq"], bench)
        figures = BENCHES[bench](waves, parameters)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"{bench}: measured {waves.windows} windows")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
