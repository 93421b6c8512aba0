# Driver benches: generated decks, CLK timing, patterns and the post script

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
POST = BENCHES / "driver_post.py"
sys.path.insert(0, str(BENCHES))

import driver_patterns  # noqa: E402
import make_decks  # noqa: E402

DECKS = ("energy", "prbs", "charge")
VDD = 1.2
LEAD = 1.0e-9
LOAD = 2.00e-12
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")

# A synthetic run draws this share of C V^2 a period from VDD unless a test sets its own supply current,
# because the post script refuses a period in which VDD gives the CMOS part nothing
SUPPLY_SHARE = 0.01

# The first 64 bits of PRBS-7, x^7 + x^6 + 1, all-ones seed, output from stage 7
PRBS7_FIRST_64 = "1111111000000100000110000101000111100100010110011101010011111010"


# Deck text
SUFFIXES = {"meg": 1e6, "t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"(?<![\w.])(\d+\.?\d*|\.\d+)(e[+-]?\d+)?(meg|[tgkmunpf])?(?!\w)", re.IGNORECASE)
NAME = re.compile(r"[A-Za-z_]\w*")


def spice_value(text, parameters):
    """A deck number or {expression}, evaluated with the deck's parameters."""
    text = text.strip()
    if text.startswith("{"):
        if not text.endswith("}"):
            raise ValueError(f"unclosed expression {text}")
        text = text[1:-1]
    expression = NUMBER.sub(lambda m: repr(float(m.group(1) + (m.group(2) or "")) * SUFFIXES.get((m.group(3) or "").lower(), 1.0)), text)
    unknown = set(NAME.findall(expression)) - set(parameters) - {"e"}
    if unknown:
        raise ValueError(f"{text}: unknown names {sorted(unknown)}")
    return float(eval(expression, {"__builtins__": {}}, dict(parameters)))


def joined_lines(text):
    """Deck lines with their + continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def deck_parameters(text, **given):
    """The .param values of a deck, with given values first as signoff places them."""
    parameters = dict(given)
    for line in joined_lines(text):
        match = re.fullmatch(r"\.param\s+(\w+)\s*=\s*(.+)", line.strip())
        if match and match.group(1) not in parameters:
            parameters[match.group(1)] = spice_value(match.group(2), parameters)
    return parameters


def source(text, name, kind):
    """The argument tokens of one source line, such as vclk clk 0 pulse(...)."""
    found = [line for line in joined_lines(text) if line.split()[:1] == [name]]
    assert len(found) == 1, f"{name} appears {len(found)} times"
    match = re.fullmatch(rf"{name}\s+\S+\s+\S+\s+{kind}\((.*)\)\s*", found[0], re.IGNORECASE)
    assert match, f"{name} is not a {kind} source: {found[0]}"
    return re.findall(r"\{[^}]*\}|[^\s{}]+", match.group(1))


def deck_text(name):
    return (BENCHES / f"{name}.sp").read_text()


def evaluated(name, **given):
    text = deck_text(name)
    parameters = deck_parameters(text, vdd=VDD, **given)
    return text, parameters


def clock_edges(text, parameters, stop):
    """Mid-swing crossings of CLK up to stop, as (time, rising)."""
    first, second, delay, rise, fall, width, period = (spice_value(token, parameters) for token in source(text, "vclk", "pulse"))
    assert sorted((first, second)) == [0.0, parameters["vdd"]], "CLK must swing from 0 to vdd"
    edges = []
    cycle = 0
    while delay + cycle * period < stop:
        start = delay + cycle * period
        edges.append((start + rise / 2, second > first))
        edges.append((start + rise + width + fall / 2, first > second))
        cycle += 1
    return [(time, rising) for time, rising in edges if time <= stop]


def phase_minima(text, parameters, phase, stop):
    """Times of the minima of one phase source up to stop."""
    offset, amplitude, frequency, delay, damping, degrees = (spice_value(token, parameters) for token in source(text, f"vphi{phase}", "sin"))
    vdd = parameters["vdd"]
    assert offset == pytest.approx(vdd / 2) and amplitude == pytest.approx(vdd / 2), f"PHI{phase} must swing from 0 to vdd"
    assert damping == 0 and frequency == pytest.approx(parameters["freq"])
    # sin(2 pi f (t - delay) + phase) is lowest at -90 degrees
    first = delay + ((-90 - degrees) / 360 % 1) / frequency
    count = int((stop - first) * frequency) + 1
    return [first + cycle / frequency for cycle in range(count) if first + cycle / frequency <= stop]


def stop_time(text, parameters):
    step, stop, start, largest = (spice_value(token, parameters) for token in re.search(r"^\.tran\s+(.*)$", text, re.MULTILINE).group(1).split())
    return step, stop, start, largest


def pwl_points(text, parameters):
    tokens = source(text, "vd", "pwl")
    values = [spice_value(token, parameters) for token in tokens]
    return list(zip(values[0::2], values[1::2]))


def pwl_value(points, time):
    times = [point[0] for point in points]
    return float(np.interp(time, times, [point[1] for point in points]))


# Generated decks
def test_decks_equal_the_generator():
    for name, text in make_decks.decks().items():
        path = BENCHES / f"{name}.sp"
        print(f"{path.name}: {len(text.splitlines())} lines")
        assert path.read_text() == text, f"{path.name} differs from benches/make_decks.py; run python3 benches/make_decks.py"
        lines = text.splitlines()
        assert lines[1] == make_decks.GENERATED


@pytest.mark.parametrize("name", DECKS)
def test_decks_print_no_figure(name):
    """The deck's log holds no "name = number" line; its figures come from the post script."""
    control = deck_text(name).split(".control", 1)[1]
    commands = [line.split()[0] for line in control.splitlines() if line.strip() and not line.startswith("*")]
    print(name, commands)
    assert "echo" not in commands and "meas" not in commands
    printed = [line for line in control.splitlines() if line.startswith("print")]
    assert printed and all(re.search(r"> \w+_parameters\.txt$", line) for line in printed)


# T1: CLK edges against the phase minima
@pytest.mark.parametrize("freq", [1e6, 1e7, 5e7])
@pytest.mark.parametrize("name", DECKS)
def test_clock_leads_the_phase_minima(name, freq):
    text, parameters = evaluated(name, freq=freq)
    period = 1 / freq
    _, stop, _, _ = stop_time(text, parameters)
    edges = clock_edges(text, parameters, stop)
    rising = [time for time, up in edges if up]
    falling = [time for time, up in edges if not up]
    minima = {phase: phase_minima(text, parameters, phase, stop) for phase in (1, 2, 3, 4)}
    print(f"{name} at {freq:g} Hz: {len(rising)} rising and {len(falling)} falling edges to {stop * 1e6:.4g} us")

    # Check the phase order, PHI1 lowest at 0 and each later phase T/4 behind
    for phase in (1, 2, 3, 4):
        assert minima[phase][0] == pytest.approx((phase - 1) * period / 4, abs=1e-13)

    # Match every edge with its minimum 1.0 ns later, and every minimum after 1.0 ns with its edge
    for times, phase in ((rising, 1), (falling, 3)):
        assert len(times) >= round(stop * freq) - 1
        for time in times:
            assert min(abs(minimum - time - LEAD) for minimum in minima[phase]) < 1e-13, f"edge at {time:g} s"
        for minimum in minima[phase]:
            if minimum > LEAD:
                assert min(abs(minimum - LEAD - time) for time in times) < 1e-13, f"PHI{phase} minimum at {minimum:g} s"

    # Check the duty cycle, which sets the falling edge
    duties = [(fall - rise) / period for rise in rising for fall in falling if 0 < fall - rise < period]
    print(f"  duty cycle {min(duties) * 100:.3f} to {max(duties) * 100:.3f}%")
    assert len(duties) >= len(rising) - 1
    if freq == 5e7:
        assert all(0.455 <= duty <= 0.525 for duty in duties)


@pytest.mark.parametrize("freq", [1e6, 1e7, 5e7])
@pytest.mark.parametrize("name", DECKS)
def test_step_and_stop_follow_the_period(name, freq):
    text, parameters = evaluated(name, freq=freq)
    step, stop, start, largest = stop_time(text, parameters)
    bits = len(driver_patterns.pattern(name, run_length=int(parameters.get("run_length", 0)) or None))
    period = 1 / freq
    print(f"{name} at {freq:g} Hz: {bits} bits, stop {stop * 1e6:.4g} us, largest step {largest * 1e12:.4g} ps")
    assert largest == pytest.approx(period / make_decks.LARGEST_STEPS[name]) and start == 0
    assert step == pytest.approx(period / make_decks.OUTPUT_STEPS)
    # The post script needs samples at most period/100 apart, and the simulator's steps must not be coarser
    assert step <= period / 100 and largest <= period / 100
    # The last output bit ends at (bits + 1.5) T, and its energy window at (bits + 1.75) T
    assert stop == pytest.approx((bits + make_decks.STOP_PERIODS[name]) * period)
    assert make_decks.STOP_PERIODS[name] >= 1.6
    if name == "energy":
        assert stop > driver_patterns.energy_window(bits, period, 0.9e-9)[1]


@pytest.mark.parametrize("name", DECKS)
def test_deck_options_precede_the_analysis(name):
    """A deck sets its own options once, ahead of .tran, and leaves signoff's rshunt and minbreak alone."""
    lines = deck_text(name).splitlines()
    options = [line for line in lines if line.lower().startswith(".option")]
    expected = make_decks.OPTIONS[name]
    print(name, options, f"largest step period/{make_decks.LARGEST_STEPS[name]}")
    assert options == ([f".options {expected}"] if expected else [])
    if options:
        assert lines.index(options[0]) < next(index for index, line in enumerate(lines) if line.startswith(".tran"))
        assert "rshunt" not in expected and "minbreak" not in expected


def test_coarse_steps_keep_a_tight_truncation_error():
    """Energy and charge hold their figures at period/100 only with trtol=1; no deck steps coarser than period/100."""
    for name in ("energy", "charge"):
        settings = dict(option.split("=") for option in make_decks.OPTIONS[name].split())
        print(name, settings, f"largest step period/{make_decks.LARGEST_STEPS[name]}")
        assert float(settings["trtol"]) <= 1
    for name in make_decks.DECK_NAMES:
        assert make_decks.LARGEST_STEPS[name] >= 100


def test_simulated_time_at_10_mhz():
    for name in DECKS:
        text, parameters = evaluated(name)
        _, stop, _, _ = stop_time(text, parameters)
        print(f"{name}: {stop * 1e6:.4g} us at {parameters['freq'] / 1e6:g} MHz")
        assert parameters["freq"] == 10e6


# E2: energy windows clear of the CMOS transitions
RISING_BOUND = max(bound for after, _, bound in driver_patterns.CMOS_TRANSITIONS if after == "rising")
FALLING_BOUND = max(bound for after, _, bound in driver_patterns.CMOS_TRANSITIONS if after == "falling")
MARGIN = driver_patterns.WINDOW_MARGIN
FAST_PERIOD = 1 / 5e7


def counted_windows(run_length, period, offset):
    numbers = [number for group in driver_patterns.measured_bits(run_length).values() for number in group]
    return [driver_patterns.energy_window(number, period, offset) for number in numbers]


def window_edges(windows):
    return sorted({time for window in windows for time in window})


def clashes_at(*times):
    return driver_patterns.window_clashes(list(times), FAST_PERIOD, make_decks.CLOCK_LEAD, make_decks.EDGE)


@pytest.mark.parametrize("offset", make_decks.CHECKED_OFFSETS)
@pytest.mark.parametrize("freq", [1e6, 1e7, 5e7])
@pytest.mark.parametrize("run_length", [driver_patterns.RUN_LENGTH, 40])
def test_energy_windows_clear_the_cmos_part(run_length, freq, offset):
    """Every counted window edge lies on a PHI4 minimum, outside each CLK edge's switching span by the margin."""
    text, parameters = evaluated("energy", freq=freq, run_length=run_length, phase_offset=offset)
    period = 1 / freq
    _, stop, _, _ = stop_time(text, parameters)
    windows = counted_windows(run_length, period, offset)
    edges = window_edges(windows)

    # Place every window edge on a PHI4 minimum of the deck, and the last window inside the run
    minima = phase_minima(text, parameters, 4, stop)
    for time in edges:
        assert min(abs(minimum - time) for minimum in minima) < 1e-13, f"window edge at {time:g} s"
    assert edges[-1] < stop

    # Take the CLK edges from the deck and match those of the checker
    clock = clock_edges(text, parameters, stop + period)
    own = driver_patterns.clock_edges(period, parameters["clock_lead"], stop + period)
    assert len(own) == len(clock)
    for (time, rising), (own_time, kind) in zip(clock, own):
        assert own_time == pytest.approx(time, abs=1e-13) and kind == ("rising" if rising else "falling")

    # Keep every window edge out of the span after each CLK edge, widened by the margin
    nearest = math.inf
    for time, rising in clock:
        start = time - parameters["edge"] / 2 - MARGIN
        end = time + (RISING_BOUND if rising else FALLING_BOUND) + MARGIN
        for edge in edges:
            assert not start < edge < end, f"window edge at {edge:g} s within the span of the CLK edge at {time:g} s"
            nearest = min(nearest, start - edge if edge <= start else edge - end)
    print(f"run_length {run_length} at {freq:g} Hz, offset {offset:g} s: {len(windows)} windows, {nearest * 1e9:.3f} ns to spare")
    assert driver_patterns.window_clashes(edges, period, parameters["clock_lead"], parameters["edge"]) == []
    assert make_decks.energy_window_problems(freq, run_length, offset) == []


@pytest.mark.parametrize("freq", [1e6, 1e7, 5e7])
def test_windows_on_the_phi3_minima_clash(freq):
    """The former windows put every edge 1 ns after a falling CLK edge, inside the reset window and the register's span."""
    period = 1 / freq
    windows = [driver_patterns.output_window(number, period) for number in (5, 7)]
    problems = make_decks.window_problems(windows, 10 * period, period)
    print("\n".join(problems))
    assert len(problems) == 8
    # The edge sits clock_lead past the middle of the falling edge, which the span starts edge/2 before
    inside = -(make_decks.CLOCK_LEAD + make_decks.EDGE / 2) * 1e9
    assert "reset window" in problems[0] and f"{inside:.3f} ns" in problems[0]
    assert any("RQ and RQB" in problem for problem in problems)


@pytest.mark.parametrize(
    "place,step,clash",
    [
        ("after_falling", -0.01e-9, True),
        ("after_falling", 0.01e-9, False),
        ("before_rising", 0.01e-9, True),
        ("before_rising", -0.01e-9, False),
        ("after_rising", -0.01e-9, True),
        ("after_rising", 0.01e-9, False),
    ],
)
def test_window_edge_at_the_margin(place, step, clash):
    """An edge 10 ps inside the margin clashes, and one 10 ps outside it is clear; step is toward the open side."""
    rising = 3 * FAST_PERIOD - make_decks.CLOCK_LEAD
    falling = rising - FAST_PERIOD / 2
    time = {
        "after_falling": falling + FALLING_BOUND + MARGIN + step,
        "before_rising": rising - make_decks.EDGE / 2 - MARGIN + step,
        "after_rising": rising + RISING_BOUND + MARGIN + step,
    }[place]
    clashes = clashes_at(time)
    print(place, f"{time * 1e9:.3f} ns", clashes)
    assert bool(clashes) == clash
    if clash:
        assert 0 < clashes[0][2] < MARGIN


@pytest.mark.parametrize("order", ["deep_first", "shallow_first"])
def test_nearest_clash_comes_first(order):
    falling = 2.5 * FAST_PERIOD - make_decks.CLOCK_LEAD
    deep, shallow = falling + 1.0e-9, falling + FALLING_BOUND + MARGIN - 0.1e-9
    times = (deep, shallow) if order == "deep_first" else (shallow, deep)
    clashes = clashes_at(*times)
    print(clashes)
    assert clashes[0][0] == deep and clashes[0][2] < 0
    assert clashes[-1][0] == shallow and clashes[-1][2] == pytest.approx(MARGIN - 0.1e-9)


def test_window_past_the_stop_is_a_problem():
    period = 1e-7
    windows = counted_windows(driver_patterns.RUN_LENGTH, period, 0.0)
    last = max(window[1] for window in windows)
    assert make_decks.window_problems(windows, last + 1e-12, period) == []
    problems = make_decks.window_problems(windows, last - 1e-12, period)
    print(problems)
    assert len(problems) == 1 and "after the stop time" in problems[0]
    # The former stop, 0.6 period past the last output peak, ends inside the last energy window
    bits = len(driver_patterns.pattern("energy", driver_patterns.RUN_LENGTH))
    assert make_decks.window_problems(windows, (bits + 1.6) * period, period)


@pytest.mark.parametrize(
    "times,margin,edge",
    [([], MARGIN, make_decks.EDGE), ([1e-7], -1e-12, make_decks.EDGE), ([1e-7], MARGIN, -1e-12)],
    ids=["no_edge", "negative_margin", "negative_edge"],
)
def test_garbled_window_check_fails(times, margin, edge):
    with pytest.raises(ValueError):
        driver_patterns.window_clashes(times, FAST_PERIOD, make_decks.CLOCK_LEAD, edge, margin)


def test_energy_deck_integrates_each_source():
    """energy_vdd takes the supply alone and energy_phases the four phases, which together make the total."""
    control = deck_text("energy").split(".control", 1)[1]
    integrals = dict(re.findall(r"^let (\w+) = integ\((.*)\)$", control, re.MULTILINE))
    terms = {name: set(re.findall(r"-v\((\w+)\)\*i\(v(\w+)\)", integrals[name])) for name in ("energy", "energy_vdd", "energy_phases")}
    print(terms)
    assert terms["energy_vdd"] == {("vdd", "vdd")}
    assert terms["energy_phases"] == {(f"phi{phase}", f"phi{phase}") for phase in (1, 2, 3, 4)}
    assert terms["energy"] == terms["energy_vdd"] | terms["energy_phases"]
    assert re.search(r"^wrdata energy\.txt .* energy energy_vdd energy_phases$", control, re.MULTILINE)
    for name in ("prbs", "charge"):
        assert "energy_vdd" not in deck_text(name)


# Patterns
def test_prbs7_matches_the_written_sequence():
    bits = driver_patterns.prbs7(64)
    print("".join(map(str, bits)))
    assert "".join(map(str, bits)) == PRBS7_FIRST_64
    assert driver_patterns.pattern("prbs")[2:] == bits


def test_prbs7_repeats_after_127_bits():
    bits = driver_patterns.prbs7(254)
    assert bits[:127] == bits[127:] and sum(bits[:127]) == 64
    assert all(bits[index : index + 7] != [0] * 7 for index in range(127))


def test_de_bruijn_section_holds_every_window():
    sequence = driver_patterns.de_bruijn(4)
    section = driver_patterns.de_bruijn_section()
    print("B(2,4)", "".join(map(str, sequence)), "section", "".join(map(str, section)))
    assert len(sequence) == 16 and len(section) == 19
    # T4: the sequence read in a line lacks the windows that wrap around
    assert len(driver_patterns.windows(sequence, 4)) == 13
    assert len(driver_patterns.windows(section, 4)) == 16
    charge = driver_patterns.pattern("charge")
    assert charge[-19:] == section
    groups = driver_patterns.GROUP_LENGTH
    assert charge == [0, 1] + [1] * groups + [0] * groups + list(driver_patterns.ALTERNATING) + section


def test_energy_pattern_follows_run_length():
    for run_length in (driver_patterns.RUN_LENGTH, 16, 40):
        bits = driver_patterns.pattern("energy", run_length)
        print(f"run_length {run_length}: {len(bits)} bits")
        assert bits == [0, 1] + [1] * run_length + [0] * run_length + list(driver_patterns.ALTERNATING)


@pytest.mark.parametrize("name", DECKS)
def test_warm_up_is_zero_then_one(name):
    """R4: every deck starts with one 0 and one 1, read from its own D source at the capture edges."""
    run_length = driver_patterns.RUN_LENGTH if name == "energy" else None
    assert driver_patterns.pattern(name, run_length)[:2] == [0, 1]
    text, parameters = evaluated(name)
    points = pwl_points(text, parameters)
    period = 1 / parameters["freq"]
    captured = [pwl_value(points, bit * period - LEAD) for bit in (1, 2)]
    print(name, "warm-up", captured)
    assert captured == [0.0, VDD]


@pytest.mark.parametrize("freq", [1e6, 1e7, 5e7])
@pytest.mark.parametrize("name,run_length", [("energy", None), ("energy", 16), ("energy", 40), ("prbs", None), ("charge", None)])
def test_deck_pattern_is_captured_after_its_change(name, run_length, freq):
    given = {"freq": freq} if run_length is None else {"freq": freq, "run_length": run_length}
    text, parameters = evaluated(name, **given)
    if name == "energy" and run_length is None:
        run_length = int(parameters["run_length"])
        assert run_length == driver_patterns.RUN_LENGTH
    period = 1 / freq
    points = pwl_points(text, parameters)
    times = [point[0] for point in points]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))

    # Read D at every rising edge of CLK
    _, stop, _, _ = stop_time(text, parameters)
    rising = [time for time, up in clock_edges(text, parameters, stop) if up]
    expected = driver_patterns.pattern(name, run_length)
    captured = [round(pwl_value(points, time) / VDD) for time in rising[: len(expected)]]
    print(f"{name} at {freq:g} Hz: {''.join(map(str, captured))}")
    assert captured == expected

    # Place every change of D a quarter period after a rising edge, clear of the falling edges
    for (start, before), (end, after) in zip(points, points[1:]):
        if before != after:
            middle = ((start + end) / 2 + LEAD) / period
            assert middle - math.floor(middle) == pytest.approx(0.25, abs=1e-9)


# Synthetic runs for the post script
def phase_voltage(time, phase, freq, vdd, offset):
    return vdd / 2 * (1 - np.cos(2 * np.pi * freq * (time - offset) - (phase - 1) * np.pi / 2))


def phase_slope(time, phase, freq, vdd, offset):
    return vdd / 2 * 2 * np.pi * freq * np.sin(2 * np.pi * freq * (time - offset) - (phase - 1) * np.pi / 2)


def running_integral(values, time):
    steps = np.diff(time) * (values[1:] + values[:-1]) / 2
    return np.concatenate([[0.0], np.cumsum(steps)])


def write_run(
    folder,
    bench,
    *,
    freq=1e7,
    vdd=VDD,
    run_length=16,
    offset=0.0,
    charges=None,
    modes=None,
    supply_current=None,
    supply_pulses=(),
    peaks=None,
    idle=None,
    glitches=(),
    step=None,
    stop=None,
    flipped=None,
    drop=None,
):
    """Write BENCH.txt and BENCH_parameters.txt as the deck would, from ideal waveforms.

    charges[phase](bit) is the charge that the phase delivers on the rising half of the cycle that starts at its
    minimum nT + (phase - 1)T/4. Mode "rising" draws it on the rising half alone, as an ideal switch that opens at
    the peak; mode "cycle" returns it on the falling half, as an ideal capacitor on the phase. peaks(bit) is the
    peak of the rail that carries the bit and idle(bit) the top of the other rail over the bit's output cycle.
    Each supply pulse (centre, width, charge) is a Gaussian current drawn from VDD, on top of supply_current,
    which is SUPPLY_SHARE of C V^2 a period unless given.
    """
    period = 1 / freq
    if supply_current is None:
        supply_current = SUPPLY_SHARE * LOAD * vdd * freq
    bits = driver_patterns.pattern(bench, run_length if bench == "energy" else None)
    if flipped:
        bits = list(bits)
        bits[flipped - 1] ^= 1
    step = step or period / 500
    stop = stop if stop is not None else (len(bits) + make_decks.STOP_PERIODS[bench]) * period
    time = np.arange(0, stop + step / 2, step)
    charges = charges or {}
    modes = modes or {}

    # Build D and CLK
    number = np.clip(np.floor((time + LEAD) / period + 0.5).astype(int), 1, len(bits))
    data = vdd * np.array(bits)[number - 1]
    clock = vdd * (((time + LEAD) % period) < period / 2)

    # Build the phases and their currents
    columns = {"time": time, "v(d)": data, "v(clk)": clock}
    currents = {}
    for phase in (1, 2, 3, 4):
        voltage = phase_voltage(time, phase, freq, vdd, offset)
        slope = phase_slope(time, phase, freq, vdd, offset)
        cycle = np.floor((time - offset - (phase - 1) * period / 4) / period).astype(int)
        charge = np.array([charges.get(phase, lambda bit: 0.0)(bit) for bit in cycle])
        current = -charge / vdd * slope
        if modes.get(phase, "rising") == "rising":
            current = np.where(slope > 0, current, 0.0)
        columns[f"v(phi{phase})"] = voltage
        currents[f"i(vphi{phase})"] = current

    # Build the rails, bit n over [nT + T/2, nT + 3T/2]
    peaks = peaks or (lambda bit: vdd)
    idle = idle or (lambda bit: 0.005)
    out = np.zeros_like(time)
    outb = np.zeros_like(time)
    window = np.floor((time - offset - period / 2) / period).astype(int)
    inside = (window >= 1) & (window <= len(bits))
    shape = phase_voltage(time, 3, freq, 1.0, offset)
    bump = np.sin(np.pi * ((time - offset - period / 2) / period - window)) ** 2
    for bit_number in range(1, len(bits) + 1):
        here = inside & (window == bit_number)
        carrying, other = (out, outb) if bits[bit_number - 1] else (outb, out)
        carrying[here] = peaks(bit_number) * shape[here]
        other[here] = idle(bit_number) * bump[here]
    for rail, centre, width, height in glitches:
        target = out if rail == "out" else outb
        target += height * np.exp(-(((time - centre) / width) ** 2))
    columns["v(out)"] = out
    columns["v(outb)"] = outb
    supply = np.full_like(time, -supply_current)
    for centre, width, charge in supply_pulses:
        supply -= charge / (width * np.sqrt(np.pi)) * np.exp(-(((time - centre) / width) ** 2))

    # Integrate as the deck does: each phase's charge, the energy of all sources and of the supply and phases apart
    supply_power = -vdd * supply
    phase_power = np.zeros_like(time)
    for phase in (1, 2, 3, 4):
        current = currents[f"i(vphi{phase})"]
        columns[f"charge_phi{phase}"] = running_integral(-current, time)
        phase_power = phase_power - columns[f"v(phi{phase})"] * current
    columns["energy"] = running_integral(supply_power + phase_power, time)
    columns["energy_vdd"] = running_integral(supply_power, time)
    columns["energy_phases"] = running_integral(phase_power, time)

    names = make_decks.vectors(bench).split()
    names = ["time"] + [name for name in names if name != drop]
    table = np.column_stack([columns[name] for name in names])
    np.savetxt(folder / f"{bench}.txt", table, fmt="%.8e", header=" ".join(names), comments=" ")
    lines = [f"deck_freq = {freq:.12e}", f"deck_vdd = {vdd:.12e}"]
    if bench == "energy":
        lines.append(f"deck_run_length = {run_length:.12e}")
    lines += [f"deck_clock_lead = {LEAD:.12e}", f"deck_phase_offset = {offset:.12e}"]
    (folder / f"{bench}_parameters.txt").write_text("\n".join(lines) + "\n")
    return folder


def run_post(bench, folder):
    done = subprocess.run([sys.executable, str(POST), bench, str(folder)], cwd=ROOT, capture_output=True, text=True, timeout=120)
    print(done.stdout + done.stderr)
    figures = {}
    for line in done.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return done, figures


def figures_of(bench, folder):
    done, figures = run_post(bench, folder)
    assert done.returncode == 0, done.stderr
    return figures, done.stdout


def refused(bench, folder, message):
    done, figures = run_post(bench, folder)
    assert done.returncode != 0
    assert figures == {}, "a refused run must print no figure"
    assert message in done.stdout + done.stderr


def constant(value):
    return lambda bit: value


def with_bits(default, changes):
    return lambda bit: changes.get(bit, default)


# Energy hand values
def test_capacitor_on_phi3_draws_no_net_energy(tmp_path):
    """An ideal 2 pF capacitor on PHI3 with no resistance returns on the fall all that it took on the rise."""
    write_run(tmp_path, "energy", charges={3: constant(LOAD * VDD)}, modes={3: "cycle"})
    figures, _ = figures_of("energy", tmp_path)
    assert abs(figures["phase_share"]) < 1e-4
    assert figures["ratio"] == pytest.approx(SUPPLY_SHARE, abs=1e-4)


def test_switch_open_at_the_peak_keeps_half_of_cv2(tmp_path):
    """The same capacitor charged along the rising half alone stores C V^2 / 2 each period; twice or half is wrong."""
    write_run(tmp_path, "energy", charges={3: constant(LOAD * VDD)})
    figures, _ = figures_of("energy", tmp_path)
    assert figures["ratio"] == pytest.approx(0.5 + SUPPLY_SHARE, rel=1e-3)
    assert figures["phase_share"] == pytest.approx(0.5, rel=1e-3)


@pytest.mark.parametrize("freq,offset", [(1e7, 0.0), (1e6, 0.0), (5e7, 0.9e-9), (5e7, -0.5e-9)])
def test_every_phase_and_the_supply_count(tmp_path, freq, offset):
    # Take q V / 2 from each rising half and V I T from the supply: 0.5 + 0.05 + 0.025 + 0.0125 + 0.1
    current = 0.1 * LOAD * VDD * freq
    charges = {1: constant(240e-15), 2: constant(120e-15), 3: constant(LOAD * VDD), 4: constant(60e-15)}
    write_run(tmp_path, "energy", freq=freq, offset=offset, charges=charges, supply_current=current)
    figures, _ = figures_of("energy", tmp_path)
    assert figures["ratio"] == pytest.approx(0.6875, rel=1e-3)


@pytest.mark.parametrize(
    "ones,alternating",
    [(1.10, 1.05), (1.05, 1.10)],
    ids=["ones_larger", "alternating_larger"],
)
def test_ratio_takes_the_worst_counted_period(tmp_path, ones, alternating):
    # Bits 3 and 4 open the ones group and 35 and 36 the alternating group; 25 is a zero and 2 the warm-up
    spans = driver_patterns.spans("energy", 16)
    assert spans["ones"][0] == 3 and spans["alternating"][0] == 35 and 25 in spans["zeros"]
    changes = {10: ones * LOAD * VDD, 40: alternating * LOAD * VDD}
    changes.update({bit: 2 * LOAD * VDD for bit in (2, 3, 4, 25, 35, 36)})
    write_run(tmp_path, "energy", charges={4: with_bits(LOAD * VDD, changes)})
    figures, _ = figures_of("energy", tmp_path)
    assert figures["ratio"] == pytest.approx(0.55 + SUPPLY_SHARE, rel=1e-3)


@pytest.mark.parametrize("bit,position", [(5, 0.05), (18, 0.95), (37, 0.05), (40, 0.95)])
def test_energy_window_is_phi4_minimum_to_minimum(tmp_path, bit, position):
    """A supply pulse of 0.2 C V^2 near one end of a counted period moves to an uncounted one if the window slips."""
    period = 1e-7
    centre = (bit + 0.75 + position) * period
    pulse = (centre, period / 200, 0.2 * LOAD * VDD)
    write_run(tmp_path, "energy", charges={3: constant(LOAD * VDD)}, supply_pulses=[pulse])
    figures, output = figures_of("energy", tmp_path)
    assert f"at bit {bit}" in output
    assert figures["ratio"] == pytest.approx(0.7 + SUPPLY_SHARE, rel=1e-3)


def test_datasheet_run_length_moves_the_groups(tmp_path):
    # Bit 30 is a one at run_length 40 and a zero at 16
    write_run(tmp_path, "energy", run_length=40, charges={4: with_bits(LOAD * VDD, {30: 1.2 * LOAD * VDD})})
    figures, output = figures_of("energy", tmp_path)
    assert "ones group, 38 periods" in output
    assert figures["ratio"] == pytest.approx(0.6 + SUPPLY_SHARE, rel=1e-3)


def test_ci_run_length_counts_the_settled_periods(tmp_path):
    # Load the settling periods of both groups, the last counted one and the first counted alternating bit
    run_length = driver_patterns.RUN_LENGTH
    settling = driver_patterns.SETTLING_PERIODS
    spans = driver_patterns.spans("energy", run_length)
    assert list(spans["ones"]) == list(range(3, 3 + run_length)) and spans["alternating"][0] == 3 + 2 * run_length
    changes = {spans[group][index]: 2 * LOAD * VDD for group in ("ones", "alternating") for index in range(settling)}
    changes.update({spans["ones"][-1]: 1.10 * LOAD * VDD, spans["alternating"][settling]: 1.05 * LOAD * VDD})
    write_run(tmp_path, "energy", run_length=run_length, charges={4: with_bits(LOAD * VDD, changes)})
    figures, output = figures_of("energy", tmp_path)
    assert f"ones group, {run_length - settling} periods" in output
    assert f"alternating group, {len(driver_patterns.ALTERNATING) - settling} periods" in output
    assert figures["ratio"] == pytest.approx(0.55 + SUPPLY_SHARE, rel=1e-3)


@pytest.mark.parametrize("low_rail", ["out", "outb"])
def test_levels_take_the_worst_rail(tmp_path, low_rail):
    # Bit 7 is a one on OUT and bit 25 a zero on OUTB; the warm-up rails sit at 0.44 V and are left out
    low, high = (7, 25) if low_rail == "out" else (25, 7)
    peaks = with_bits(VDD, {low: 1.10, high: 1.15, 1: 0.3, 2: 0.3})
    idle = with_bits(0.005, {high: 0.045, low: 0.025, 1: 0.44, 2: 0.44})
    write_run(tmp_path, "energy", peaks=peaks, idle=idle)
    figures, _ = figures_of("energy", tmp_path)
    assert figures["peak_ratio"] == pytest.approx(1.10 / VDD, rel=1e-4)
    assert figures["zero_mv"] == pytest.approx(45.0, rel=1e-4)


# VDD and phase shares of the ratio
@pytest.mark.parametrize("freq,offset", [(1e7, 0.0), (1e6, 0.0), (5e7, 0.9e-9), (5e7, -0.5e-9)])
def test_shares_of_the_supply_and_the_phases(tmp_path, freq, offset):
    # Take 0.1 C V^2 from VDD and 0.5 + 0.05 + 0.025 + 0.0125 from the phases, so a swap or a factor of 2 misses
    current = 0.1 * LOAD * VDD * freq
    charges = {1: constant(240e-15), 2: constant(120e-15), 3: constant(LOAD * VDD), 4: constant(60e-15)}
    write_run(tmp_path, "energy", freq=freq, offset=offset, charges=charges, supply_current=current)
    figures, _ = figures_of("energy", tmp_path)
    assert figures["vdd_share"] == pytest.approx(0.1, rel=1e-3)
    assert figures["phase_share"] == pytest.approx(0.5875, rel=1e-3)
    assert figures["vdd_share"] + figures["phase_share"] == pytest.approx(figures["ratio"], abs=2e-6)
    assert figures["ratio_mean"] == pytest.approx(0.6875, rel=1e-3)


@pytest.mark.parametrize("larger", ["ones", "alternating"])
def test_shares_follow_the_worst_window(tmp_path, larger):
    """Bit 10 takes extra energy from VDD and bit 38 from PHI4; the larger window sets ratio and both shares."""
    period = 1e-7
    spans = driver_patterns.spans("energy", 16)
    assert 10 in spans["ones"] and 38 in spans["alternating"]
    supply = 0.25 if larger == "ones" else 0.15
    pulse = (11.25 * period, period / 200, supply * LOAD * VDD)
    write_run(tmp_path, "energy", charges={4: with_bits(LOAD * VDD, {38: 1.4 * LOAD * VDD})}, supply_pulses=[pulse])
    figures, output = figures_of("energy", tmp_path)
    expected = (0.5 + supply, supply, 0.5) if larger == "ones" else (0.7, 0.0, 0.7)
    assert f"ratio from bit {10 if larger == 'ones' else 38} of the {larger} group" in output
    assert figures["ratio"] == pytest.approx(expected[0] + SUPPLY_SHARE, rel=1e-3)
    assert figures["vdd_share"] == pytest.approx(expected[1] + SUPPLY_SHARE, abs=1e-4)
    assert figures["phase_share"] == pytest.approx(expected[2], rel=1e-3)
    # Average the 14 ones and 4 alternating windows, two of them raised
    assert figures["ratio_mean"] == pytest.approx((16 * 0.5 + 0.5 + supply + 0.7) / 18 + SUPPLY_SHARE, rel=1e-3)


@pytest.mark.parametrize("column", ["energy_vdd", "energy_phases"])
def test_missing_source_column_is_refused(tmp_path, column):
    write_run(tmp_path, "energy", drop=column)
    refused("energy", tmp_path, column)


@pytest.mark.parametrize("column,factor", [("energy_vdd", 2.0), ("energy_phases", 0.5)])
def test_sources_that_miss_the_total_are_refused(tmp_path, column, factor):
    write_run(tmp_path, "energy", charges={3: constant(LOAD * VDD)}, supply_current=0.1 * LOAD * VDD * 1e7)
    path = tmp_path / "energy.txt"
    lines = path.read_text().splitlines()
    position = lines[0].split().index(column)
    table = np.loadtxt(path, skiprows=1)
    table[:, position] *= factor
    np.savetxt(path, table, fmt="%.8e", header=lines[0].strip(), comments=" ")
    refused("energy", tmp_path, "do not add up")


# Energy that no driver can draw
def negate(path, columns):
    lines = path.read_text().splitlines()
    table = np.loadtxt(path, skiprows=1)
    for column in columns:
        table[:, lines[0].split().index(column)] *= -1
    np.savetxt(path, table, fmt="%.8e", header=lines[0].strip(), comments=" ")


@pytest.mark.parametrize("columns", [("energy",), ("energy", "energy_vdd", "energy_phases")], ids=["total", "all"])
def test_negated_energy_is_refused(tmp_path, columns):
    # A sign slip in integ(-v*i) read a ratio of -0.4999, inside the 0.30 row
    write_run(tmp_path, "energy", charges={3: constant(LOAD * VDD)})
    negate(tmp_path / "energy.txt", columns)
    refused("energy", tmp_path, "from all sources, at or below zero")


def test_run_without_energy_is_refused(tmp_path):
    write_run(tmp_path, "energy", supply_current=0.0)
    refused("energy", tmp_path, "0 C V^2 from all sources, at or below zero")


def test_energy_just_above_zero_is_accepted(tmp_path):
    # 1e-6 C V^2 a period from VDD alone
    write_run(tmp_path, "energy", supply_current=1e-6 * LOAD * VDD * 1e7)
    figures, _ = figures_of("energy", tmp_path)
    assert figures["ratio"] == pytest.approx(1e-6, rel=1e-2)
    assert figures["vdd_share"] == pytest.approx(1e-6, rel=1e-2)


@pytest.mark.parametrize("share", [0.0, -0.01], ids=["zero", "negative"])
def test_vdd_at_or_below_zero_is_refused(tmp_path, share):
    # The phases keep the total at 0.5 C V^2 or near it, so only the VDD share is wrong
    write_run(tmp_path, "energy", charges={3: constant(LOAD * VDD)}, supply_current=share * LOAD * VDD * 1e7)
    refused("energy", tmp_path, "VDD gives")


def test_vdd_just_above_zero_is_accepted(tmp_path):
    write_run(tmp_path, "energy", charges={3: constant(LOAD * VDD)}, supply_current=1e-6 * LOAD * VDD * 1e7)
    figures, _ = figures_of("energy", tmp_path)
    assert figures["vdd_share"] == pytest.approx(1e-6, rel=1e-2)
    assert figures["ratio"] == pytest.approx(0.5, rel=1e-3)


def test_energy_run_to_the_former_stop_is_refused(tmp_path):
    # The last energy window ends at (bits + 1.75) T, past the former stop of (bits + 1.6) T
    bits = len(driver_patterns.pattern("energy", 16))
    write_run(tmp_path, "energy", stop=(bits + 1.6) * 1e-7)
    refused("energy", tmp_path, "outside the simulated time")


# PRBS
@pytest.mark.parametrize("freq,offset", [(1e7, 0.0), (5e7, 0.9e-9), (5e7, -0.5e-9)])
def test_prbs_clean_run(tmp_path, freq, offset):
    write_run(tmp_path, "prbs", freq=freq, offset=offset)
    figures, _ = figures_of("prbs", tmp_path)
    assert figures["errors"] == 0
    assert figures["margin"] == pytest.approx((VDD / 2 - 0.005) / VDD, rel=1e-4)


def test_prbs_counts_each_rail_at_the_phi3_peak(tmp_path):
    # Bit 3 is a one and bit 12 a zero; a glitch on the idle rail of bit 40 lies 0.4 T before its sample
    bits = driver_patterns.pattern("prbs")
    assert bits[3 - 1] == 1 and bits[12 - 1] == 0
    period = 1e-7
    glitch = ("out" if bits[40 - 1] == 0 else "outb", 40.6 * period, 1e-9, 0.9)
    peaks = with_bits(VDD, {3: 0.55})
    idle = with_bits(0.005, {12: 0.62})
    write_run(tmp_path, "prbs", peaks=peaks, idle=idle, glitches=[glitch])
    figures, output = figures_of("prbs", tmp_path)
    assert figures["errors"] == 2
    assert figures["margin"] == pytest.approx((0.55 - 0.6) / VDD, rel=1e-3)
    assert "bit 3 " in output and "bit 12 " in output


# Charge spread
def transition_charges(bits):
    """S3: 3% rail asymmetry plus 3% on a change of data, in fC: 1 after 1, 0 after 0, 1 after 0, 0 after 1."""
    table = {(1, 1): 101.5, (0, 0): 98.5, (0, 1): 104.5, (1, 0): 101.5}
    return lambda bit: table[(bits[bit - 2], bits[bit - 1])] * 1e-15 if 2 <= bit <= len(bits) else 100e-15


def charge_run(folder, changes=None, **settings):
    bits = driver_patterns.pattern("charge")
    charges = {1: constant(20e-15), 2: constant(30e-15), 3: transition_charges(bits), 4: constant(12e-15)}
    charges.update(changes or {})
    return write_run(folder, "charge", charges=charges, modes={phase: "cycle" for phase in (1, 2, 3, 4)}, **settings)


def test_spread_of_single_cycles(tmp_path):
    """S3: single cycles span 98.5 to 104.5 fC, about 5.9%, which pattern averages would print as 4.5%."""
    bits = driver_patterns.pattern("charge")
    charge_run(tmp_path)
    figures, _ = figures_of("charge", tmp_path)
    cycles = [transition_charges(bits)(bit) for bit in range(3, len(bits) + 1)]
    expected = (max(cycles) - min(cycles)) / (sum(cycles) / len(cycles)) * 100
    print(f"expected {expected:.4f}%")
    assert figures["spread_pct"] == pytest.approx(expected, rel=1e-3)
    assert 5.8 < figures["spread_pct"] < 6.0
    assert figures["phi4_fc"] == pytest.approx(12.0, rel=1e-3)


def group_lines(output, phase):
    found = {}
    for name, count, mean, low, high in re.findall(rf"charge: PHI{phase} (\w+) group, (\d+) cycles, mean (\S+) fC, (\S+) to (\S+) fC", output):
        found[name] = (int(count), float(mean), float(low), float(high))
    extremes = re.search(rf"charge: PHI{phase} lowest cycle at bit (\d+) \((\w+) group\), highest at bit (\d+) \((\w+) group\)", output)
    return found, extremes.groups() if extremes else None


def test_groups_of_single_cycles(tmp_path):
    """S3 by group: each group prints its own range of single cycles."""
    bits = driver_patterns.pattern("charge")
    charge_run(tmp_path)
    _, output = figures_of("charge", tmp_path)
    groups, extremes = group_lines(output, 3)
    assert sum(count for count, _, _, _ in groups.values()) == len(bits) - 2
    assert groups["ones"][2:] == pytest.approx((101.5, 101.5), rel=1e-3)
    assert groups["zeros"][2:] == pytest.approx((98.5, 101.5), rel=1e-3)
    assert groups["alternating"][2:] == pytest.approx((101.5, 104.5), rel=1e-3)
    assert groups["de_bruijn"][2:] == pytest.approx((98.5, 104.5), rel=1e-3)
    assert extremes is not None


@pytest.mark.parametrize("low_group,high_group", [("zeros", "alternating"), ("alternating", "zeros")])
def test_groups_of_the_lowest_and_highest_cycle(tmp_path, low_group, high_group):
    """One cycle at 97 fC and one at 103 fC on 100 fC, in either group: each line names the right bit and group."""
    spans = driver_patterns.spans("charge")
    low, high = spans[low_group][1], spans[high_group][2]
    table = {low: 97e-15, high: 103e-15}
    charge_run(tmp_path, {3: lambda bit: table.get(bit, 100e-15)})
    _, output = figures_of("charge", tmp_path)
    groups, extremes = group_lines(output, 3)
    assert extremes == (str(low), low_group, str(high), high_group)
    assert groups[low_group][2] == pytest.approx(97, rel=1e-3)
    assert groups[high_group][3] == pytest.approx(103, rel=1e-3)


@pytest.mark.parametrize("freq,offset", [(1e7, 0.0), (5e7, 0.9e-9), (5e7, -0.5e-9)])
def test_capacitor_on_phi3_gives_cv_on_the_rising_half(tmp_path, freq, offset):
    # A 2 pF capacitor takes 2400 fC on each rise; a falling half would read -2400 fC
    charge_run(tmp_path, {3: constant(LOAD * VDD)}, freq=freq, offset=offset)
    figures, output = figures_of("charge", tmp_path)
    assert float(re.search(r"PHI3 mean (\S+) fC", output).group(1)) == pytest.approx(2400, rel=1e-4)
    assert figures["spread_pct"] == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("charge", [0.0, -20e-15], ids=["zero", "negative"])
def test_phase_without_charge_fails_the_spread(tmp_path, charge):
    """R5: a phase that draws no charge gives a failing figure and a message, never a division by zero."""
    charge_run(tmp_path, {2: constant(charge)})
    figures, output = figures_of("charge", tmp_path)
    assert figures["spread_pct"] == 1000
    assert any(line.startswith("error:") and "PHI2" in line for line in output.splitlines())
    assert "phi4_fc" in figures


def test_phi4_without_charge_is_printed(tmp_path):
    charge_run(tmp_path, {4: constant(0.0)})
    figures, _ = figures_of("charge", tmp_path)
    assert figures["phi4_fc"] == pytest.approx(0.0, abs=1e-6)
    assert 5.8 < figures["spread_pct"] < 6.0


# Refused data
@pytest.mark.parametrize("bench", DECKS)
def test_garbled_file_is_refused(tmp_path, bench):
    write_run(tmp_path, bench)
    path = tmp_path / f"{bench}.txt"
    lines = path.read_text().splitlines()
    fields = lines[1000].split()
    fields[7] = "1.2.3e-3"
    lines[1000] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    refused(bench, tmp_path, "is not a number")


@pytest.mark.parametrize("bench", DECKS)
def test_short_row_is_refused(tmp_path, bench):
    write_run(tmp_path, bench)
    path = tmp_path / f"{bench}.txt"
    lines = path.read_text().splitlines()
    lines[-1] = " ".join(lines[-1].split()[:-3])
    path.write_text("\n".join(lines) + "\n")
    refused(bench, tmp_path, "fields where the header has")


@pytest.mark.parametrize("column", ["charge_phi2", "v(outb)", "energy"])
@pytest.mark.parametrize("bench", DECKS)
def test_missing_column_is_refused(tmp_path, bench, column):
    write_run(tmp_path, bench, drop=column)
    refused(bench, tmp_path, column)


@pytest.mark.parametrize("bench", DECKS)
def test_truncated_run_is_refused(tmp_path, bench):
    # Stop half-way through the last output cycle
    bits = len(driver_patterns.pattern(bench, 16 if bench == "energy" else None))
    write_run(tmp_path, bench, stop=(bits + 1.0) * 1e-7)
    refused(bench, tmp_path, "outside the simulated time")


@pytest.mark.parametrize("bench", DECKS)
def test_sparse_samples_are_refused(tmp_path, bench):
    write_run(tmp_path, bench, step=1e-7 / 50)
    done, figures = run_post(bench, tmp_path)
    assert done.returncode != 0 and figures == {}
    assert "fewer than" in done.stderr or "samples" in done.stderr


@pytest.mark.parametrize("bench", DECKS)
def test_missing_files_are_refused(tmp_path, bench):
    write_run(tmp_path, bench)
    (tmp_path / f"{bench}_parameters.txt").unlink()
    refused(bench, tmp_path, f"{bench}_parameters.txt is missing")
    write_run(tmp_path, bench)
    (tmp_path / f"{bench}.txt").unlink()
    refused(bench, tmp_path, f"{bench}.txt is missing")


def test_empty_file_is_refused(tmp_path):
    write_run(tmp_path, "energy")
    (tmp_path / "energy.txt").write_text("")
    refused("energy", tmp_path, "no data rows")


def test_garbled_parameter_is_refused(tmp_path):
    write_run(tmp_path, "energy")
    path = tmp_path / "energy_parameters.txt"
    path.write_text(path.read_text().replace("deck_run_length = 1.6", "deck_run_length = x1.6"))
    refused("energy", tmp_path, "run_length is not a number")


@pytest.mark.parametrize("bench", DECKS)
def test_other_pattern_is_refused(tmp_path, bench):
    write_run(tmp_path, bench, flipped=20)
    refused(bench, tmp_path, "D differs from the pattern")


def test_folder_defaults_to_signoff_dir(tmp_path):
    write_run(tmp_path, "prbs")
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    command = [sys.executable, str(POST), "prbs"]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120, env={**environment, "SIGNOFF_DIR": str(tmp_path)})
    print(done.stdout + done.stderr)
    assert done.returncode == 0 and "errors = 0" in done.stdout
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120, env=environment)
    print(done.stdout + done.stderr)
    assert done.returncode != 0 and "SIGNOFF_DIR" in done.stderr


# Decks run in ngspice with a stand-in driver bit
STAND_IN = """\
* stand-in driver bit: ideal flip-flops and switches, so that the decks run before the real cell exists
.subckt driver_bit d clk phi1 phi2 phi3 phi4 out outb vdd vss
abridge [d clk] [digital_d digital_clk] standin_adc
ainvert digital_clk digital_clkb standin_inverter
acapture digital_d digital_clk NULL NULL digital_q digital_qb standin_dff
aregister digital_q digital_clkb NULL NULL digital_r digital_rb standin_dff
adac [digital_r digital_rb] [r rb] standin_dac
strue phi3 out r vss standin_switch
sfalse phi3 outb rb vss standin_switch
cout out vss 2p
coutb outb vss 2p
cphi1 phi1 vss 20f
cphi2 phi2 vss 30f
cphi4 phi4 vss 10f
rsupply vdd vss 10meg
.model standin_adc adc_bridge(in_low=0.6 in_high=0.6)
.model standin_inverter d_inverter
.model standin_dff d_dff
.model standin_dac dac_bridge(out_low=0 out_high=1.2)
.model standin_switch sw(vt=0.6 vh=0 ron=100 roff=1e12)
.ends driver_bit
"""


@pytest.mark.parametrize("name", DECKS)
def test_deck_runs_with_a_stand_in(tmp_path, name):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not installed"
    lines = deck_text(name).splitlines()
    (tmp_path / f"{name}.sp").write_text("\n".join([lines[0], ".param vdd=1.2", STAND_IN, *lines[1:]]) + "\n")
    done = subprocess.run([ngspice, "-b", f"{name}.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    assert not [line for line in done.stdout.splitlines() if FIGURE.match(line)], "the deck printed a figure"
    figures, _ = figures_of(name, tmp_path)
    # Stage 3 alone through 100 ohm: 2 x 1.23 x RC/Tr = 1.0% of C V^2, and 0.5% from the 10 Mohm supply load
    expected = {
        "energy": {
            "ratio": (0.012, 0.018),
            "vdd_share": (0.0049, 0.0051),
            "phase_share": (0.007, 0.013),
            "ratio_mean": (0.012, 0.018),
            "peak_ratio": (0.999, 1.0),
            "zero_mv": (0, 30),
        },
        "prbs": {"errors": (0, 0), "margin": (0.45, 0.5)},
        "charge": {"spread_pct": (0, 0.1), "phi4_fc": (11.9, 12.1)},
    }[name]
    for figure, (low, high) in expected.items():
        assert low <= figures[figure] <= high, f"{figure} = {figures[figure]}"
    if name == "energy":
        assert figures["vdd_share"] + figures["phase_share"] == pytest.approx(figures["ratio"], abs=2e-6)
