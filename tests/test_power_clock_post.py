# Four-phase power clock bench: figures from synthetic waveforms

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
POST = ROOT / "benches" / "power_clock_post.py"
sys.path.insert(0, str(ROOT / "benches"))

import power_clock_post  # noqa: E402
from power_clock_post import COLUMNS, BenchError, read_parameters, report  # noqa: E402

VDD = 1.2
FREQUENCY = 10e6
PERIOD = 1 / FREQUENCY
LEAD = 1e-9
EDGE = 1e-9
RELEASE = 20.9 * PERIOD
STOP = 5e-6
STEP = 0.2e-9
PARAMETERS = {"vdd": VDD, "freq": FREQUENCY, "clock_lead": LEAD, "release": RELEASE, "stop": STOP, "step": STEP}
PARAMETER_TEXT = (
    "deck_vdd = 1.2\ndeck_freq = 1e7\ndeck_clock_lead = 1e-9\ndeck_release = 2.09e-06\ndeck_stop = 5e-06\ndeck_step = 2e-10\n"
)

# Each phase's minima are due at n periods plus its offset
OFFSETS = {1: 0.0, 2: PERIOD / 4, 3: PERIOD / 2, 4: 3 * PERIOD / 4}

# Indices n of the last 10 minima whose period ends before the release at 20.9 periods
LAST = {1: range(11, 21), 2: range(10, 20), 3: range(10, 20), 4: range(10, 20)}


# Synthetic runs
def pulse(time, delay):
    """The deck's clock pulse: high until the delay, then low for half of every period, with 1 ns edges."""
    inside = np.mod(time - delay, PERIOD)
    voltage = np.interp(inside, [0, EDGE, PERIOD / 2, PERIOD / 2 + EDGE, PERIOD], [VDD, 0, 0, VDD, VDD])
    return np.where(time < delay, VDD, voltage)


def per_minimum_shift(time, phase, shifts):
    """Each minimum's own shift over the half period around it, ramped across the peaks between them."""
    centres = OFFSETS[phase] + PERIOD * np.arange(-1, round(time[-1] / PERIOD) + 2)
    points = []
    for number, centre in enumerate(centres, -1):
        points += [(centre - PERIOD / 4, shifts.get(number, 0.0)), (centre + PERIOD / 4, shifts.get(number, 0.0))]
    return np.interp(time, *zip(*points))


def locked_wave(time, phase, swing=1.2, shift=0.0, shifts=None, levels=None, shape="sine", envelope=None):
    """A phase locked with its minima at n periods plus its offset plus the shift.

    levels map a minimum's index to a voltage added over its whole measured period, from a quarter period before
    the minimum, where the sine is at its midline, so that no period's swing changes.
    """
    warped = time - shift - per_minimum_shift(time, phase, shifts or {}) - OFFSETS[phase]
    cycle = np.mod(warped / PERIOD, 1.0)
    scale = swing * (envelope(time) if envelope else 1.0)
    if shape == "sine":
        voltage = 0.6 - 0.5 * scale * np.cos(2 * math.pi * cycle)
    elif shape == "flat":
        voltage = np.clip(0.6 - 0.9 * np.cos(2 * math.pi * cycle), 0.0, 1.2)
    elif shape == "saw":
        # Pulled to 0 V at the minimum and to VDD half a period later, with a linear drift to the midline between
        voltage = np.where(cycle < 0.5, 1.2 * cycle, 1.8 - 1.2 * cycle)
    number = np.floor((time - OFFSETS[phase] + PERIOD / 4) / PERIOD).astype(int)
    for index, level in (levels or {}).items():
        voltage = voltage + np.where(number == index, level, 0.0)
    return voltage


def free_wave(time, release, frequency=9.5e6, swing=0.3, decay=None):
    """A ring from its minimum at the release, its swing scaled by exp(-t / decay); a negative decay grows."""
    since = time - release
    envelope = np.exp(-since / decay) if decay else 1.0
    return 0.6 - 0.5 * swing * envelope * np.cos(2 * math.pi * frequency * since)


def run(locked=None, free=None, release=RELEASE, stop=STOP, current=None):
    """A whole run: locked maps a phase to locked_wave options, free a phase to free_wave options or a wave."""
    time = np.arange(0, stop + STEP / 2, STEP)
    waves = {"time": time}
    for phase in (1, 2, 3, 4):
        before = locked_wave(time, phase, **(locked or {}).get(phase, {}))
        after = (free or {}).get(phase, {})
        after = after(time) if callable(after) else free_wave(time, release, **after)
        waves[f"v(phi{phase})"] = np.where(time < release, before, after)
    held = time < release
    waves["v(clk)"] = pulse(time, PERIOD / 2 - LEAD - EDGE / 2) * held
    waves["v(clkq)"] = pulse(time, 3 * PERIOD / 4 - LEAD - EDGE / 2) * held
    waves["i(vvdd)"] = -(current(time) if current else np.full_like(time, 0.5e-3))
    return waves


def cut(waves, keep):
    return {name: values[keep] for name, values in waves.items()}


def figures(lines):
    """The figures as {name: [values in printed order]}."""
    found = {}
    for line in lines:
        if not isinstance(line, str):
            found.setdefault(line[0], []).append(line[1])
    return found


def messages(lines):
    return [line for line in lines if isinstance(line, str)]


def write_run(folder, waves, parameters=PARAMETER_TEXT):
    folder.mkdir(parents=True, exist_ok=True)
    rows = "\n".join(" ".join(f"{value:.9e}" for value in row) for row in zip(*(waves[name] for name in COLUMNS)))
    (folder / "power_clock.txt").write_text(" ".join(COLUMNS) + "\n" + rows + "\n")
    if parameters is not None:
        (folder / "power_clock_parameters.txt").write_text(parameters)


def run_post(folder):
    return subprocess.run([sys.executable, str(POST), str(folder)], capture_output=True, text=True)


def printed(stdout):
    found = {}
    for line in stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            found.setdefault(name, []).append(float(value))
    return found


# Figures against hand values
def test_locked_sines_on_time():
    found = figures(report(run(), PARAMETERS))
    print(found)
    assert found["phase_error_deg"] == pytest.approx([0.0] * 4, abs=0.05)
    for phase in (1, 2, 3, 4):
        assert found[f"phase{phase}_error_signed_deg"][0] == pytest.approx(0.0, abs=0.05)
        assert found[f"phi{phase}_min"][0] == pytest.approx(0.0, abs=1e-4)
        assert found[f"phi{phase}_max"][0] == pytest.approx(1.2, abs=1e-4)
        assert found[f"amp_phi{phase}"][0] == pytest.approx(1.2, abs=1e-4)
        assert found[f"amp_ratio_phi{phase}"][0] == pytest.approx(1.0, abs=1e-4)

    # Full swing from the start, so each phase starts up in its first measured period, which ends 3/4 of a
    # period after its first minimum (PHI1 at 1, PHI2 at 1.25, PHI3 at 0.5 and PHI4 at 0.75 periods)
    assert found["startup_us"] == pytest.approx([0.175, 0.2, 0.125, 0.15], abs=1e-6)


def test_free_ring_by_hand():
    free = {1: {"swing": 0.36}, 2: {"frequency": 9.0e6}, 3: {"swing": 0.28}, 4: {"frequency": 10.5e6, "swing": 0.35}}
    lines = report(run(free=free), PARAMETERS)
    found = figures(lines)
    print(found)
    assert found["freq_mhz"] == pytest.approx([9.5, 9.0, 9.5, 10.5], rel=1e-4)
    assert [found[f"free_amp_phi{phase}"][0] for phase in (1, 2, 3, 4)] == pytest.approx([0.36, 0.3, 0.28, 0.35], rel=1e-3)

    # Ratios to PHI3's 280 mV
    ratios = [found[f"free_amp_ratio_phi{phase}"][0] for phase in (1, 2, 3, 4)]
    assert ratios == pytest.approx([0.36 / 0.28, 0.3 / 0.28, 1.0, 0.35 / 0.28], rel=1e-3)
    assert not any("does not run free" in line for line in messages(lines))


def test_free_frequency_from_the_last_cycles():
    # 8 MHz after the release and 10.5 MHz from 3.5 us, with no jump in phase
    def changing(time):
        since = np.clip(time - RELEASE, 0, None)
        turns = 8e6 * np.minimum(since, 3.5e-6 - RELEASE) + 10.5e6 * np.clip(time - 3.5e-6, 0, None)
        return 0.6 - 0.15 * np.cos(2 * math.pi * turns)

    found = figures(report(run(free={2: changing}), PARAMETERS))
    print(found["freq_mhz"])
    assert found["freq_mhz"][1] == pytest.approx(10.5, rel=1e-4)


def test_energy_by_hand():
    # 0.5 mA from 1.2 V over 100 ns is 60 pJ
    found = figures(report(run(), PARAMETERS))
    print(found["energy_pj"])
    assert found["energy_pj"] == [pytest.approx(60.0, rel=1e-4)]


def test_energy_over_the_last_locked_periods():
    # 1 mA until 1.499 us and 0.5 mA after it cover one half each of the 10 periods from 0.999 to 1.999 us,
    # which average 0.75 mA, or 90 pJ. The 4 mA after the release are not counted.
    def current(time):
        return np.where(time < 1.499e-6, 1e-3, np.where(time < RELEASE, 0.5e-3, 4e-3))

    found = figures(report(run(current=current), PARAMETERS))
    print(found["energy_pj"])
    assert found["energy_pj"] == [pytest.approx(90.0, rel=1e-3)]


def test_startup_of_a_growing_swing():
    # The swing grows as 1 - 0.99 exp(-t / 0.2 us). A period's swing is the mean of the envelope at its minimum
    # and at its maximum half a period later. PHI1's period from 0.475 us (minimum at 0.5 us) is the first at
    # (0.9187 + 0.9366) / 2 = 0.928 of the settled 0.998, and ends at 0.575 us. The one before it reaches 0.881.
    # PHI2 first reaches 90% in the period of its minimum at 0.525 us, PHI3 at 0.45 us and PHI4 at 0.475 us.
    def envelope(time):
        return 1 - 0.99 * np.exp(-time / 0.2e-6)

    found = figures(report(run(locked={phase: {"envelope": envelope} for phase in (1, 2, 3, 4)}), PARAMETERS))
    print(found["startup_us"])
    assert found["startup_us"] == pytest.approx([0.575, 0.6, 0.525, 0.55], abs=1e-6)


def test_startup_takes_the_first_period_at_90_percent():
    # PHI3's envelope is 95% from 0.31 to 0.49 us, which holds the whole period of its minimum at 0.35 us, and
    # 50% from 0.51 to 0.99 us. Start-up ends with that period at 0.425 us, not after 1 us.
    def envelope(time):
        return np.interp(time, [0, 0.29e-6, 0.31e-6, 0.49e-6, 0.51e-6, 0.99e-6, 1.01e-6], [0.5, 0.5, 0.95, 0.95, 0.5, 0.5, 1.0])

    found = figures(report(run(locked={3: {"envelope": envelope}}), PARAMETERS))
    print(found["startup_us"])
    assert found["startup_us"][2] == pytest.approx(0.425, abs=1e-6)


@pytest.mark.parametrize("phase, shift, degrees", [(1, 2e-9, 7.2), (2, -5e-9, -18.0), (3, 30e-9, 108.0), (4, 1e-9, 3.6)])
def test_phase_error_by_hand(phase, shift, degrees):
    # 1 ns of a 100 ns period is 3.6 degrees
    found = figures(report(run(locked={phase: {"shift": shift}}), PARAMETERS))
    print(found["phase_error_deg"])
    expected = [0.0] * 4
    expected[phase - 1] = abs(degrees)
    assert found["phase_error_deg"] == pytest.approx(expected, abs=0.05)
    assert found[f"phase{phase}_error_signed_deg"][0] == pytest.approx(degrees, abs=0.05)


@pytest.mark.parametrize("shift", [-6e-9, 6e-9], ids=["early", "late"])
def test_phase_error_of_either_sign(shift):
    found = figures(report(run(locked={2: {"shift": shift}}), PARAMETERS))
    print(f"PHI2 {shift * 1e9:+.0f} ns: {found['phase_error_deg'][1]:.4f} deg, signed {found['phase2_error_signed_deg'][0]:+.4f}")
    assert found["phase_error_deg"][1] == pytest.approx(21.6, abs=0.05)
    assert found["phase2_error_signed_deg"][0] == pytest.approx(math.copysign(21.6, shift), abs=0.05)


@pytest.mark.parametrize("first, fourth", [(5e-9, -2e-9), (-2e-9, 5e-9)], ids=["phi1_worst", "phi4_worst"])
def test_each_phase_keeps_its_own_error(tmp_path, first, fourth):
    write_run(tmp_path, run(locked={1: {"shift": first}, 4: {"shift": fourth}}))
    done = run_post(tmp_path)
    print(done.stdout, done.stderr)
    assert done.returncode == 0
    found = printed(done.stdout)
    assert found["phase_error_deg"] == pytest.approx([abs(first) * 3.6e9, 0.0, 0.0, abs(fourth) * 3.6e9], abs=0.05)
    assert found["phase1_error_signed_deg"] == [pytest.approx(first * 3.6e9, abs=0.05)]
    assert found["phase4_error_signed_deg"] == [pytest.approx(fourth * 3.6e9, abs=0.05)]


@pytest.mark.parametrize("first, second", [(-2e-9, 5e-9), (5e-9, -2e-9), (2e-9, -5e-9), (-5e-9, 2e-9)])
def test_unequal_phase_errors_in_both_orders(first, second):
    # Two neighbouring minima among PHI3's last 10, the larger error first or second
    found = figures(report(run(locked={3: {"shifts": {13: first, 14: second}}}), PARAMETERS))
    larger = first if abs(first) > abs(second) else second
    print(f"minima {first * 1e9:+.0f} and {second * 1e9:+.0f} ns: {found['phase_error_deg'][2]:.4f} deg, signed {found['phase3_error_signed_deg'][0]:+.4f}")
    assert found["phase_error_deg"][2] == pytest.approx(18.0, abs=0.05)
    assert found["phase3_error_signed_deg"][0] == pytest.approx(larger * 3.6e9, abs=0.05)
    assert found["phi3_min"][0] == pytest.approx(0.0, abs=1e-4)


def test_minimum_outside_its_period_fails():
    # 45 ns late, PHI1 rises back through 25% of its swing 62 ns after the due time, past the end of the window
    with pytest.raises(BenchError, match="PHI1 minimum due at 1.1000 us has no low lobe"):
        report(run(locked={1: {"shift": 45e-9}}), PARAMETERS)


def test_minimum_before_the_last_ten_is_not_counted():
    found = figures(report(run(locked={3: {"shifts": {9: 8e-9}}}), PARAMETERS))
    print(found["phase_error_deg"])
    assert found["phase_error_deg"][2] == pytest.approx(0.0, abs=0.05)


@pytest.mark.parametrize("shift, degrees", [(0.0, 0.0), (3e-9, 10.8)])
def test_flat_bottomed_minimum(shift, degrees):
    # A sine clipped at 0 V and VDD is flat for 39% of its period at each end, and its low lobe stays centred
    found = figures(report(run(locked={4: {"shape": "flat", "shift": shift}}), PARAMETERS))
    print(found["phase4_error_signed_deg"])
    assert found["phase4_error_signed_deg"][0] == pytest.approx(degrees, abs=0.05)


def test_switched_sawtooth_is_an_eighth_period_late():
    # Pulled from 0.6 V to 0 V at the minimum, PHI1 rises linearly through 25% of its 1.2 V swing a quarter period
    # later. The middle of the low lobe is an eighth of a period, 45 degrees, after the minimum. The fall is
    # interpolated half an output step (0.1 ns) early, which moves the middle by 0.05 ns, or 0.18 degrees.
    found = figures(report(run(locked={1: {"shape": "saw"}}), PARAMETERS))
    print(found["phase1_error_signed_deg"], found["amp_phi1"])
    assert found["phase1_error_signed_deg"][0] == pytest.approx(45.0 - 0.18, abs=0.02)
    assert found["amp_phi1"][0] == pytest.approx(1.2, abs=1e-3)


@pytest.mark.parametrize("first, second", [(-0.030, -0.010), (-0.010, -0.030)])
def test_least_minimum_in_both_orders(first, second):
    found = figures(report(run(locked={2: {"levels": {12: first, 15: second}}}), PARAMETERS))
    print(found["phi2_min"], found["phi2_max"], found["amp_phi2"])
    assert found["phi2_min"][0] == pytest.approx(-0.030, abs=1e-4)
    assert found["phi2_max"][0] == pytest.approx(1.2, abs=1e-4)
    assert found["amp_phi2"][0] == pytest.approx(1.23, abs=1e-4)
    assert found["phase_error_deg"][1] == pytest.approx(0.0, abs=0.05)


@pytest.mark.parametrize("first, second", [(0.020, 0.010), (0.010, 0.020)])
def test_greatest_maximum_in_both_orders(first, second):
    found = figures(report(run(locked={4: {"levels": {12: first, 15: second}}}), PARAMETERS))
    print(found["phi4_min"], found["phi4_max"], found["amp_phi4"])
    assert found["phi4_max"][0] == pytest.approx(1.22, abs=1e-4)
    assert found["phi4_min"][0] == pytest.approx(0.0, abs=1e-4)
    assert found["amp_phi4"][0] == pytest.approx(1.22, abs=1e-4)


def test_locked_swing_ratios():
    found = figures(report(run(locked={1: {"swing": 1.0}, 4: {"swing": 0.6}}), PARAMETERS))
    ratios = [found[f"amp_ratio_phi{phase}"][0] for phase in (1, 2, 3, 4)]
    print(ratios)
    assert ratios == pytest.approx([1.0 / 1.2, 1.0, 1.0, 0.5], rel=1e-4)


# Past each limit of the free run
@pytest.mark.parametrize("swing, runs", [(0.0198, False), (0.0202, True)])
def test_free_swing_at_20_mv(swing, runs):
    lines = report(run(free={1: {"swing": swing}}), PARAMETERS)
    found = figures(lines)
    print(messages(lines), found["freq_mhz"], found["free_amp_phi1"])
    assert found["free_amp_phi1"][0] == pytest.approx(swing, rel=1e-3)
    if runs:
        assert found["freq_mhz"][0] == pytest.approx(9.5, rel=1e-4)
    else:
        assert found["freq_mhz"][0] == 0
        assert "PHI1 does not run free: it swings 19.80 mV over the last 10 cycles, below 20 mV" in messages(lines)


@pytest.mark.parametrize("frequency, runs", [(3.3e6, False), (3.6e6, True)])
def test_ten_cycles_after_the_release(frequency, runs):
    # 2.91 us after the release hold 10 rising crossings at 3.3 MHz (9 cycles) and 11 at 3.6 MHz
    lines = report(run(free={2: {"frequency": frequency}}), PARAMETERS)
    found = figures(lines)
    print(messages(lines), found["freq_mhz"])
    if runs:
        assert found["freq_mhz"][1] == pytest.approx(3.6, rel=1e-4)
    else:
        assert found["freq_mhz"][1] == 0
        assert "PHI2 does not run free: 9 cycles after the release, fewer than 10" in messages(lines)
    assert found["freq_mhz"][0] == pytest.approx(9.5, rel=1e-4)


@pytest.mark.parametrize("change, runs", [(-0.052, False), (-0.048, True), (0.052, False), (0.048, True)])
def test_free_swing_change_at_5_percent(change, runs):
    # Five cycles at 9.5 MHz scale a ring by exp(-5 / (9.5 MHz x decay)), which is 1 + change
    decay = -5 / (9.5e6 * math.log(1 + change))
    lines = report(run(free={3: {"decay": decay}}), PARAMETERS)
    found = figures(lines)
    print(messages(lines), found["freq_mhz"])
    if runs:
        assert found["freq_mhz"][2] == pytest.approx(9.5, rel=1e-3)
    else:
        assert found["freq_mhz"][2] == 0
        reason = next(line for line in messages(lines) if "does not run free" in line)
        assert reason.startswith("PHI3 does not run free: its swing over the last 5 cycles")
        assert f"{change:+.1%}" in reason


def test_decayed_phase_prints_zero_with_its_reason(tmp_path):
    write_run(tmp_path, run(free={4: {"decay": 0.2e-6}}))
    done = run_post(tmp_path)
    print(done.stdout, done.stderr)
    assert done.returncode == 0
    found = printed(done.stdout)
    assert found["freq_mhz"][:3] == pytest.approx([9.5, 9.5, 9.5], rel=1e-4)
    assert found["freq_mhz"][3] == 0
    assert "PHI4 does not run free" in done.stdout


def test_phi3_standing_still_after_the_release_fails():
    with pytest.raises(BenchError, match="PHI3 stands still"):
        report(run(free={3: lambda time: np.full_like(time, 0.6)}), PARAMETERS)


# Past each limit of the locked run
@pytest.mark.parametrize("swing, passes", [(0.0195, False), (0.0205, True)])
def test_locked_swing_at_20_mv(swing, passes):
    waves = run(locked={2: {"swing": swing}})
    if passes:
        found = figures(report(waves, PARAMETERS))
        print(found["amp_phi2"])
        assert found["amp_phi2"][0] == pytest.approx(swing, rel=1e-3)
    else:
        with pytest.raises(BenchError, match="PHI2 swings 19.50 mV peak to peak while locked"):
            report(waves, PARAMETERS)


@pytest.mark.parametrize("growth, passes", [(0.026, False), (0.021, True)])
def test_locked_swing_settled_within_1_percent(growth, passes):
    # A swing growing by the fraction growth each 2.09 us spreads PHI4's last 10 periods by about 0.43 growth
    def envelope(time):
        return 1 + growth * time / RELEASE

    waves = run(locked={4: {"envelope": envelope}})
    if passes:
        print(figures(report(waves, PARAMETERS))["amp_phi4"])
    else:
        with pytest.raises(BenchError, match="PHI4 swing .* more than 1% apart"):
            report(waves, PARAMETERS)


@pytest.mark.parametrize("periods, passes", [(11.9, True), (10.98, False)])
def test_ten_locked_periods(periods, passes):
    # PHI2's first minimum is at 1.25 periods, so its tenth measured period ends at 11 periods. A release at
    # 11.9 periods leaves it exactly 10 and one at 10.98 leaves 9. Both releases fall where CLK and CLKQ are low.
    release = periods * PERIOD
    waves = run(release=release)
    parameters = {**PARAMETERS, "release": release}
    if passes:
        print(figures(report(waves, parameters))["phase_error_deg"])
    else:
        with pytest.raises(BenchError, match="PHI2 has 9 locked periods before the release, fewer than 10"):
            report(waves, parameters)


def test_clock_running_after_the_release_fails():
    waves = run()
    waves["v(clkq)"] = pulse(waves["time"], 3 * PERIOD / 4 - LEAD - EDGE / 2)
    with pytest.raises(BenchError, match=r"v\(clkq\) still switches"):
        report(waves, PARAMETERS)


@pytest.mark.parametrize("width, passes", [(1.2e-9, False), (0.8e-9, True)])
def test_clock_edges_one_period_apart(width, passes):
    # CLK's rising edge at 1.499 us moved late by the width: 1.2 ns is past 1% of the period, 0.8 ns is not
    waves = run()
    time = waves["time"]
    around = (time > 1.46e-6) & (time < 1.52e-6)
    waves["v(clk)"] = np.where(around, np.interp(time - width, time, waves["v(clk)"]), waves["v(clk)"])
    if passes:
        found = figures(report(waves, PARAMETERS))
        print(found["phase_error_deg"])
    else:
        with pytest.raises(BenchError, match=r"rising edges of v\(clk\) lie 101.2 ns apart"):
            report(waves, PARAMETERS)


# Runs cut short of the deck's stop time
def test_run_cut_at_4_us_fails(tmp_path):
    # The first 4 us still hold every figure
    waves = cut(run(), run()["time"] <= 4e-6)
    print(figures(report(waves, {**PARAMETERS, "stop": 4e-6})))
    write_run(tmp_path, waves)
    done = run_post(tmp_path)
    print(done.stdout, done.stderr)
    assert done.returncode == 1
    assert "cut short" in done.stderr
    assert done.stdout == ""


def test_run_one_step_short_passes():
    waves = run()
    figures(report(cut(waves, waves["time"] < STOP - STEP / 2), PARAMETERS))


# Files
def test_script_prints_every_figure(tmp_path):
    write_run(tmp_path, run())
    done = run_post(tmp_path)
    print(done.stdout, done.stderr)
    assert done.returncode == 0
    found = printed(done.stdout)
    counts = {name: len(values) for name, values in found.items()}
    for name in ("phase_error_deg", "startup_us", "freq_mhz"):
        assert counts.pop(name) == 4
    assert counts.pop("energy_pj") == 1
    names = set(counts)
    for phase in (1, 2, 3, 4):
        for name in (f"phase{phase}_error_signed_deg", f"phi{phase}_min", f"phi{phase}_max", f"amp_phi{phase}"):
            names.remove(name)
        for name in (f"free_amp_phi{phase}", f"amp_ratio_phi{phase}", f"free_amp_ratio_phi{phase}"):
            names.remove(name)
    assert not names


def test_signoff_dir_is_the_default_folder(tmp_path):
    write_run(tmp_path, run())
    done = subprocess.run([sys.executable, str(POST)], capture_output=True, text=True, env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    print(done.stdout[:200], done.stderr)
    assert done.returncode == 0
    assert "energy_pj = 60" in done.stdout


def test_no_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert power_clock_post.main([]) == 1


def test_missing_waveforms(tmp_path):
    tmp_path.joinpath("power_clock_parameters.txt").write_text(PARAMETER_TEXT)
    done = run_post(tmp_path)
    print(done.stderr)
    assert done.returncode == 1
    assert "power_clock.txt is missing" in done.stderr
    assert done.stdout == ""


def test_missing_parameters(tmp_path):
    write_run(tmp_path, run(), parameters=None)
    done = run_post(tmp_path)
    print(done.stderr)
    assert done.returncode == 1
    assert "power_clock_parameters.txt is missing" in done.stderr
    assert done.stdout == ""


@pytest.mark.parametrize(
    "text, message",
    [
        (PARAMETER_TEXT.replace("deck_vdd = 1.2\n", ""), "no vdd$"),
        (PARAMETER_TEXT.replace("deck_freq = 1e7\n", ""), "no freq$"),
        (PARAMETER_TEXT.replace("deck_clock_lead = 1e-9\n", ""), "no clock_lead$"),
        (PARAMETER_TEXT.replace("deck_release = 2.09e-06\n", ""), "no release$"),
        (PARAMETER_TEXT.replace("deck_stop = 5e-06\n", ""), "no stop$"),
        (PARAMETER_TEXT.replace("deck_step = 2e-10\n", ""), "no step$"),
        (PARAMETER_TEXT.replace("1e7", "ten"), "is no number"),
        (PARAMETER_TEXT.replace("1e7", "0"), "must be finite and positive"),
        (PARAMETER_TEXT.replace("2.09e-06", "5e-06"), "release at 5 us is not before the stop"),
        ("vdd 1.2\n", "unparsed line"),
    ],
)
def test_garbled_parameters(tmp_path, text, message):
    path = tmp_path / "power_clock_parameters.txt"
    path.write_text(text)
    with pytest.raises(BenchError, match=message):
        read_parameters(path)


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda line: line.replace(line.split()[3], "nan?"), ":101: unparsed line"),
        (lambda line: " ".join(line.split()[:-1]), ":101: 7 fields, not 8"),
        (lambda line: line.replace(line.split()[1], "nan"), "not finite"),
        (lambda line: "0.0" + line[line.index(" "):], "time does not increase"),
    ],
    ids=["garbled", "short_row", "nan", "time"],
)
def test_garbled_waveforms(tmp_path, change, message):
    write_run(tmp_path, run())
    path = tmp_path / "power_clock.txt"
    lines = path.read_text().splitlines()
    lines[100] = change(lines[100])
    path.write_text("\n".join(lines) + "\n")
    done = run_post(tmp_path)
    print(done.stderr)
    assert done.returncode == 1
    assert message in done.stderr
    assert done.stdout == ""


@pytest.mark.parametrize("old, new", [("v(clkq)", "v(clkb)"), ("v(phi2) v(phi3)", "v(phi3) v(phi2)")], ids=["renamed", "swapped"])
def test_wrong_header(tmp_path, old, new):
    write_run(tmp_path, run())
    path = tmp_path / "power_clock.txt"
    path.write_text(path.read_text().replace(old, new, 1))
    done = run_post(tmp_path)
    print(done.stderr)
    assert done.returncode == 1
    assert "header" in done.stderr
    assert done.stdout == ""


def test_empty_waveforms(tmp_path):
    write_run(tmp_path, run())
    (tmp_path / "power_clock.txt").write_text("")
    done = run_post(tmp_path)
    print(done.stderr)
    assert done.returncode == 1
    assert "header is empty" in done.stderr
