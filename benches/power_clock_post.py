# Figures of the four-phase power clock

import os
import sys
from pathlib import Path

import numpy as np

from clock_post import BenchError, check_end, crossings, largest_size, read_columns
from clock_post import read_parameters as read_deck_parameters

PHASES = (1, 2, 3, 4)
COLUMNS = ("time", "v(phi1)", "v(phi2)", "v(phi3)", "v(phi4)", "v(clk)", "v(clkq)", "i(vvdd)")
PARAMETERS = ("vdd", "freq", "clock_lead", "release", "stop", "step")
CYCLES = 10
SETTLED_SPREAD = 0.01
STARTUP_FRACTION = 0.9
MINIMUM_SWING = 0.020
FREE_SPREAD = 0.05
EDGE_SPREAD = 0.01

# Time a minimum at this fraction of the swing, because a switched minimum is flat near 0 V
LOW_FRACTION = 0.25

# Each minimum is due one lead after an edge: PHI1 and PHI2 follow the rising edges of CLK and CLKQ, PHI3 and
# PHI4 their falling edges
EDGES = {1: ("v(clk)", True), 2: ("v(clkq)", True), 3: ("v(clk)", False), 4: ("v(clkq)", False)}


# Input files
def read_parameters(path):
    values = read_deck_parameters(path)
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise BenchError(f"{path}: no {', '.join(missing)}")
    if values["release"] >= values["stop"]:
        raise BenchError(f"{path}: the release at {values['release'] * 1e6:.6g} us is not before the stop")
    return values


def read_waveforms(path):
    return read_columns(path, COLUMNS)


# Waveform helpers
def swing_between(time, voltage, start, end):
    inside = voltage[(time >= start) & (time <= end)]
    return inside.max() - inside.min()


def check_release(waves, parameters):
    for name in ("v(clk)", "v(clkq)"):
        level = parameters["vdd"] / 2
        edges = np.concatenate([crossings(waves["time"], waves[name], level, rising) for rising in (True, False)])
        late = np.sort(edges[edges > parameters["release"]])
        if len(late):
            raise BenchError(f"{name} still switches at {late[0] * 1e6:.4f} us, after the release")


def due_times(waves, parameters, phase):
    """Due times of a phase's minima whose whole period lies before the release."""
    name, rising = EDGES[phase]
    period = 1 / parameters["freq"]
    due = crossings(waves["time"], waves[name], parameters["vdd"] / 2, rising) + parameters["clock_lead"]
    gaps = np.diff(due)
    if np.any(np.abs(gaps - period) > EDGE_SPREAD * period):
        odd = gaps[np.abs(gaps - period).argmax()]
        direction = "rising" if rising else "falling"
        raise BenchError(f"two {direction} edges of {name} lie {odd * 1e9:.4g} ns apart, not one period")
    due = due[due + 0.75 * period <= parameters["release"]]
    if len(due) < CYCLES:
        raise BenchError(f"PHI{phase} has {len(due)} locked periods before the release, fewer than {CYCLES}")
    return due


# Locked part
def locked_figures(waves, parameters, phase):
    time, voltage = waves["time"], waves[f"v(phi{phase})"]
    period = 1 / parameters["freq"]
    due = due_times(waves, parameters, phase)

    # Measure each period from a quarter before its minimum, so that the peaks lie well inside it
    lows, highs = [], []
    for start in due - period / 4:
        inside = voltage[(time >= start) & (time <= start + period)]
        lows.append(inside.min())
        highs.append(inside.max())
    lows, highs = np.array(lows), np.array(highs)
    swings = highs - lows

    # Check the swing of the last periods
    last_lows, last_highs, last_swings = lows[-CYCLES:], highs[-CYCLES:], swings[-CYCLES:]
    settled = last_swings.mean()
    if settled < MINIMUM_SWING:
        raise BenchError(
            f"PHI{phase} swings {settled * 1e3:.2f} mV peak to peak while locked, so no minimum can be timed"
        )
    if last_swings.max() - last_swings.min() > SETTLED_SPREAD * settled:
        raise BenchError(
            f"the last {CYCLES} locked periods of PHI{phase} swing {last_swings.min() * 1e3:.2f} to"
            f" {last_swings.max() * 1e3:.2f} mV, more than {SETTLED_SPREAD:.0%} apart, so it has not settled"
        )

    # Take start-up at the end of the first period at 90% of the settled swing
    first = np.nonzero(swings >= STARTUP_FRACTION * settled)[0][0]
    startup = due[first] + 0.75 * period

    # Time each minimum at the middle of its low lobe
    level = last_lows.min() + LOW_FRACTION * settled
    errors = []
    for reference in due[-CYCLES:]:
        inside = (time >= reference - period / 2) & (time <= reference + period / 2)
        window_time, window_voltage = time[inside], voltage[inside]
        bottom = window_time[window_voltage.argmin()]
        down = crossings(window_time, window_voltage, level, rising=False)
        up = crossings(window_time, window_voltage, level, rising=True)
        down, up = down[down < bottom], up[up > bottom]
        if not len(down) or not len(up):
            raise BenchError(
                f"the PHI{phase} minimum due at {reference * 1e6:.4f} us has no low lobe inside its period"
            )
        middle = 0.5 * (down[-1] + up[0])
        errors.append(((middle - reference) / period * 360 + 180) % 360 - 180)
    error, signed = largest_size(np.array(errors))

    return {
        "phase_error_deg": error,
        "signed_deg": signed,
        "min": last_lows.min(),
        "max": last_highs.max(),
        "amp": last_highs.max() - last_lows.min(),
        "startup_us": startup * 1e6,
    }


# Free part
def free_figures(waves, parameters, phase):
    """Frequency and swing over the last cycles before the stop, and why the phase does not run free, if so."""
    time, voltage = waves["time"], waves[f"v(phi{phase})"]
    after = time >= parameters["release"]
    time, voltage = time[after], voltage[after]
    tail = time >= time[-1] - CYCLES / parameters["freq"]
    middle = 0.5 * (voltage[tail].max() + voltage[tail].min())

    # Count whole cycles between rising midline crossings
    rising = crossings(time, voltage, middle, rising=True)
    if len(rising) < CYCLES + 1:
        swing = voltage[tail].max() - voltage[tail].min()
        cycles = max(len(rising) - 1, 0)
        return 0.0, swing, f"PHI{phase} does not run free: {cycles} cycles after the release, fewer than {CYCLES}"
    start, split, end = rising[-CYCLES - 1], rising[-CYCLES // 2 - 1], rising[-1]
    swing = swing_between(time, voltage, start, end)
    if swing < MINIMUM_SWING:
        return 0.0, swing, (
            f"PHI{phase} does not run free: it swings {swing * 1e3:.2f} mV over the last {CYCLES} cycles,"
            f" below {MINIMUM_SWING * 1e3:.0f} mV"
        )

    # Compare the last five cycles with the five before
    earlier = swing_between(time, voltage, start, split)
    later = swing_between(time, voltage, split, end)
    change = (later - earlier) / earlier
    if abs(change) > FREE_SPREAD:
        return 0.0, swing, (
            f"PHI{phase} does not run free: its swing over the last {CYCLES // 2} cycles is {later * 1e3:.2f} mV,"
            f" {change:+.1%} from the {earlier * 1e3:.2f} mV of the {CYCLES // 2} before"
        )
    return CYCLES / (end - start) / 1e6, swing, None


def supply_energy(waves, parameters):
    """Supply energy per period over the last whole CLK periods before the release, in pJ."""
    time = waves["time"]
    edges = crossings(time, waves["v(clk)"], parameters["vdd"] / 2, rising=True)
    edges = edges[edges <= parameters["release"]]
    if len(edges) < CYCLES + 1:
        raise BenchError(f"{len(edges)} rising edges of CLK before the release, fewer than {CYCLES + 1}")
    start, end = edges[-CYCLES - 1], edges[-1]
    inside = (time >= start) & (time <= end)
    current = -np.trapezoid(waves["i(vvdd)"][inside], time[inside]) / (time[inside][-1] - time[inside][0])
    return parameters["vdd"] * current / parameters["freq"] * 1e12


# Report
def report(waves, parameters):
    """The lines to print, in order: figures as (name, value) and messages as text."""
    check_end(waves["time"], parameters)
    check_release(waves, parameters)
    locked = {phase: locked_figures(waves, parameters, phase) for phase in PHASES}
    free = {phase: free_figures(waves, parameters, phase) for phase in PHASES}
    energy = supply_energy(waves, parameters)
    if free[3][1] <= 0:
        raise BenchError("PHI3 stands still after the release, so no free swing ratio can be taken")

    lines = []
    for phase in PHASES:
        found = locked[phase]
        lines += [
            f"PHI{phase} locked",
            ("phase_error_deg", found["phase_error_deg"]),
            (f"phase{phase}_error_signed_deg", found["signed_deg"]),
            (f"phi{phase}_min", found["min"]),
            (f"phi{phase}_max", found["max"]),
            (f"amp_phi{phase}", found["amp"]),
            ("startup_us", found["startup_us"]),
        ]
    for phase in PHASES:
        frequency, swing, reason = free[phase]
        lines += [f"PHI{phase} free"] + ([reason] if reason else [])
        lines += [("freq_mhz", frequency), (f"free_amp_phi{phase}", swing)]
    lines.append("ratios to PHI3")
    for phase in PHASES:
        lines += [
            (f"amp_ratio_phi{phase}", locked[phase]["amp"] / locked[3]["amp"]),
            (f"free_amp_ratio_phi{phase}", free[phase][1] / free[3][1]),
        ]
    lines.append(("energy_pj", energy))
    return lines


def main(arguments):
    if len(arguments) > 1:
        print("usage: power_clock_post.py [FOLDER]", file=sys.stderr)
        return 2
    folder = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: power_clock: no FOLDER given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    folder = Path(folder)
    try:
        parameters = read_parameters(folder / "power_clock_parameters.txt")
        waves = read_waveforms(folder / "power_clock.txt")
        lines = report(waves, parameters)
    except BenchError as error:
        print(f"error: power_clock: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line if isinstance(line, str) else f"{line[0]} = {line[1]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
