# Figures of the top-up clock bench
#
#   python3 benches/clock_topup_post.py [FOLDER]
#
# FOLDER defaults to $SIGNOFF_DIR, where the deck leaves clock_topup.txt (wrdata) and clock_topup_parameters.txt.

import math
import os
import sys
from pathlib import Path

import numpy as np

from clock_post import BenchError, check_end, crossings, largest_size, read_columns

COLUMNS = ("time", "v(phi3)", "v(clk)", "i(vvdd)", "i(vclk)")
PARAMETERS = ("vdd", "freq", "clock_lead", "hold", "stop", "step")
POSITIVE = ("vdd", "freq", "stop", "step")
CYCLES = 10
SETTLED_SPREAD = 0.01
MINIMUM_SWING = 0.010
STEP_TIME = 2e-9

# Time the minimum at this fraction of the swing, because a switched minimum is flat near 0 V and the
# waveform can linger near its midline for tens of ns
LOW_FRACTION = 0.25



# Input files
def read_parameters(path):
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
        if not math.isfinite(value) or value < 0:
            raise BenchError(f"{path}:{number}: {name} = {value} must be finite and not negative")
        values[name] = value
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise BenchError(f"{path}: no {', '.join(missing)}")
    zero = [name for name in POSITIVE if values[name] == 0]
    if zero:
        raise BenchError(f"{path}: {', '.join(zero)} must be positive")
    return values


def read_waveforms(path):
    return read_columns(path, COLUMNS)


# Figures
def average_power(time, power, start, end):
    window = (time >= start) & (time <= end)
    return np.trapezoid(power[window], time[window]) / (time[window][-1] - time[window][0])


def locked_figures(waves, parameters):
    time, phi, clock = waves["time"], waves["v(phi3)"], waves["v(clk)"]
    vdd, lead = parameters["vdd"], parameters["clock_lead"]

    # Take the last falling edges of CLK as references
    edges = crossings(time, clock, vdd / 2, rising=False)
    edges = edges[edges + lead + 0.5 / parameters["freq"] <= time[-1]]
    if len(edges) < CYCLES + 1:
        raise BenchError(f"{len(edges)} whole periods after a falling edge of CLK, fewer than {CYCLES + 1}")
    edges = edges[-CYCLES - 1:]
    period = (edges[-1] - edges[0]) / CYCLES

    # Split into cycles centred on each expected minimum
    cycles = []
    for edge in edges[1:]:
        reference = edge + lead
        inside = (time >= reference - period / 2) & (time <= reference + period / 2)
        cycles.append((reference, time[inside], phi[inside]))
    lows = np.array([voltage.min() for _, _, voltage in cycles])
    highs = np.array([voltage.max() for _, _, voltage in cycles])
    swings = highs - lows
    if swings.mean() < MINIMUM_SWING:
        raise BenchError(f"PHI3 swings {swings.mean() * 1e3:.2f} mV peak to peak, so the top-up does not drive it")
    if swings.max() - swings.min() > SETTLED_SPREAD * swings.mean():
        raise BenchError(
            f"the last {CYCLES} cycles swing {swings.min() * 1e3:.2f} to {swings.max() * 1e3:.2f} mV,"
            f" more than {SETTLED_SPREAD:.0%} apart, so the run stops before PHI3 settles"
        )

    # Time each minimum at the middle of its low lobe
    level = lows.min() + LOW_FRACTION * swings.mean()
    errors, falls = [], []
    for reference, window_time, voltage in cycles:
        down = crossings(window_time, voltage, level, rising=False)
        up = crossings(window_time, voltage, level, rising=True)
        bottom = window_time[voltage.argmin()]
        down, up = down[down < bottom], up[up > bottom]
        if not len(down) or not len(up):
            raise BenchError(f"the minimum near {reference * 1e6:.4f} us has no low lobe inside its period")
        falls.append(down[-1])
        middle = 0.5 * (down[-1] + up[0])
        errors.append(((middle - reference) / period * 360 + 180) % 360 - 180)
    errors = np.array(errors)

    start, end = edges[0] + lead, edges[-1] + lead

    # Find the fastest change, which a sine keeps to sin(pi f 2 ns) of its swing
    settled = (time >= start) & (time <= end)
    later = np.interp(time[settled] + STEP_TIME, time, phi)
    step = np.abs(later - phi[settled]).max() / swings.mean()
    zero, zero_signed = largest_size(lows)
    phase_error, phase_error_signed = largest_size(errors)
    supply = average_power(time, -waves["i(vvdd)"] * vdd, start, end)
    drive = average_power(time, -waves["i(vclk)"] * clock, start, end)
    return {
        "freq_mhz": (len(falls) - 1) / (falls[-1] - falls[0]) / 1e6,
        "phi3_min": lows.min(),
        "phi3_max": highs.max(),
        "zero_mv": zero * 1e3,
        "zero_signed_mv": zero_signed * 1e3,
        "phase_error_deg": phase_error,
        "phase_error_signed_deg": phase_error_signed,
        "step_2ns": step,
        "energy_pj": supply * period * 1e12,
        "clk_energy_pj": drive * period * 1e12,
    }


def free_figures(waves, parameters):
    time, phi = waves["time"], waves["v(phi3)"]
    period = 1 / parameters["freq"]
    if time[-1] - time[0] < 3 * CYCLES * period:
        raise BenchError(f"the run lasts {(time[-1] - time[0]) * 1e6:.3f} us, less than {3 * CYCLES} CLK periods")

    # Judge the ring over the last quarter
    tail = time >= time[-1] - CYCLES * period
    swing = phi[tail].max() - phi[tail].min()
    found = {"free_swing_mv": swing * 1e3}
    found["energy_pj"] = average_power(time, -waves["i(vvdd)"] * parameters["vdd"], time[-1] - CYCLES * period, time[-1]) * period * 1e12
    if swing < MINIMUM_SWING:
        print(f"PHI3 swings {swing * 1e3:.2f} mV at the end with CLK held, so the tank does not ring on its own")
        return found
    rising = crossings(time[tail], phi[tail], 0.5 * (phi[tail].max() + phi[tail].min()), rising=True)
    if len(rising) < 3:
        raise BenchError(f"{len(rising)} rising crossings in the last {CYCLES} periods")
    found["freq_mhz"] = (len(rising) - 1) / (rising[-1] - rising[0]) / 1e6
    return found


def main(arguments):
    if len(arguments) > 1:
        print("usage: clock_topup_post.py [FOLDER]", file=sys.stderr)
        return 2
    folder = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: clock_topup: no FOLDER given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    folder = Path(folder)
    try:
        parameters = read_parameters(folder / "clock_topup_parameters.txt")
        waves = read_waveforms(folder / "clock_topup.txt")
        check_end(waves["time"], parameters)
        print("CLK held low, free-running" if parameters["hold"] else "locked to CLK")
        found = free_figures(waves, parameters) if parameters["hold"] else locked_figures(waves, parameters)
    except BenchError as error:
        print(f"error: clock_topup: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
