# Top-up clock bench: figures from synthetic waveforms

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
POST = ROOT / "benches" / "clock_topup_post.py"
sys.path.insert(0, str(ROOT / "benches"))

from clock_topup_post import BenchError, check_end, free_figures, locked_figures, read_parameters  # noqa: E402

VDD = 1.2
FREQUENCY = 10e6
PERIOD = 1 / FREQUENCY
LEAD = 1e-9
STEP = 0.1e-9
STOP = 4e-6
PARAMETERS = {"vdd": VDD, "freq": FREQUENCY, "clock_lead": LEAD, "hold": 0, "stop": STOP, "step": STEP}
PARAMETER_TEXT = "deck_vdd = 1.2\ndeck_freq = 1e7\ndeck_clock_lead = 1e-9\ndeck_hold = 0\ndeck_stop = 4e-06\ndeck_step = 1e-10\n"

# References of the last 10 CLK periods that the script measures in a 4 us run
MEASURED = [PERIOD / 2 + number * PERIOD for number in range(29, 39)]


def locked_run(shift=0.0, swing=1.2, growth=0.0, supply=1e-3, clock_current=0.0, offset=0.0, shifts=None, offsets=None):
    """A sine at its minimum shift after CLK's falling edge + LEAD, and CLK falling at PERIOD/2 - LEAD.

    offset moves the whole sine. shifts and offsets map a minimum's time to an extra shift or offset of that
    minimum alone; the change is made where it leaves every peak-to-peak swing alone.
    """
    time = np.arange(0, STOP, STEP)
    envelope = swing * (1 + growth * time / STOP)
    warped = time - shift - per_minimum_shift(time, shifts or {})
    phi = 0.6 + offset - 0.5 * envelope * np.cos(2 * math.pi * FREQUENCY * (warped - PERIOD / 2))
    phi += per_minimum_offset(time, offsets or {})
    edges = [0, 0.5e-9, PERIOD / 2 - 0.5e-9, PERIOD / 2 + 0.5e-9, PERIOD - 0.5e-9, PERIOD]
    clock = np.interp((time + LEAD) % PERIOD, edges, [VDD / 2, VDD, VDD, 0, 0, VDD / 2])
    return {
        "time": time,
        "v(phi3)": phi,
        "v(clk)": clock,
        "i(vvdd)": np.full_like(time, -supply),
        "i(vclk)": np.full_like(time, -clock_current),
    }


def minima(time):
    return PERIOD / 2 + PERIOD * np.arange(-1, round(time[-1] / PERIOD) + 2)


def per_minimum_shift(time, shifts):
    """Each minimum's own shift over the half period around it, ramped across the peaks between them."""
    centres = minima(time)
    values = [shifts.get(round(centre, 12), 0.0) for centre in centres]
    points = [(centre + side * PERIOD / 4, value) for centre, value in zip(centres, values) for side in (-1, 1)]
    return np.interp(time, *zip(*points))


def per_minimum_offset(time, offsets, ramp=1e-9):
    """Each minimum's own offset over its whole period, stepped in 1 ns at the peaks.

    The step lies inside the period of the higher offset, so the shared peak takes the lower one and every
    period keeps its swing within 1.2 mV.
    """
    centres = minima(time)
    values = [offsets.get(round(centre, 12), 0.0) for centre in centres]
    points = []
    for centre, value, following in zip(centres, values, values[1:] + [0.0]):
        points += [(centre - PERIOD / 2 + ramp, value), (centre + PERIOD / 2 - ramp, value), (centre + PERIOD / 2, min(value, following))]
    return np.interp(time, *zip(*points))


def write_run(folder, waves, parameters=PARAMETER_TEXT):
    folder.mkdir(parents=True, exist_ok=True)
    names = list(waves)
    rows = "\n".join(" ".join(f"{value:.9e}" for value in row) for row in zip(*(waves[name] for name in names)))
    (folder / "clock_topup.txt").write_text(" ".join(names) + "\n" + rows + "\n")
    if parameters is not None:
        (folder / "clock_topup_parameters.txt").write_text(parameters)


def run_post(folder):
    return subprocess.run([sys.executable, str(POST), str(folder)], capture_output=True, text=True)


# Figures against hand values
def test_locked_sine_on_time():
    found = locked_figures(locked_run(), PARAMETERS)
    print(found)
    assert found["freq_mhz"] == pytest.approx(10.0, rel=1e-4)
    assert found["phi3_min"] == pytest.approx(0.0, abs=1e-4)
    assert found["phi3_max"] == pytest.approx(1.2, abs=1e-4)
    assert found["zero_mv"] == pytest.approx(0.0, abs=0.1)
    assert found["phase_error_deg"] == pytest.approx(0.0, abs=0.1)

    # A sine changes by at most sin(pi x 10 MHz x 2 ns) = 0.0628 of its swing in 2 ns
    assert found["step_2ns"] == pytest.approx(math.sin(math.pi * 0.02), rel=1e-3)

    # 1 mA from 1.2 V over 100 ns is 120 pJ
    assert found["energy_pj"] == pytest.approx(120.0, rel=1e-3)


@pytest.mark.parametrize("shift, degrees", [(2e-9, 7.2), (-5e-9, -18.0), (30e-9, 108.0)])
def test_phase_error_by_hand(shift, degrees):
    # 1 ns of a 100 ns period is 3.6 degrees
    found = locked_figures(locked_run(shift=shift), PARAMETERS)
    print(shift, found["phase_error_deg"], found["phase_error_signed_deg"])
    assert found["phase_error_deg"] == pytest.approx(abs(degrees), abs=0.1)
    assert found["phase_error_signed_deg"] == pytest.approx(degrees, abs=0.1)


# Signed errors and levels against one-sided rows
@pytest.mark.parametrize("shift", [-6e-9, 6e-9], ids=["early", "late"])
def test_phase_error_of_either_sign(shift):
    found = locked_figures(locked_run(shift=shift), PARAMETERS)
    print(f"PHI3 {shift * 1e9:+.0f} ns: {found['phase_error_deg']:.4f} deg, signed {found['phase_error_signed_deg']:+.4f}")
    assert found["phase_error_deg"] == pytest.approx(21.6, abs=0.1)
    assert found["phase_error_signed_deg"] == pytest.approx(math.copysign(21.6, shift), abs=0.1)


@pytest.mark.parametrize("offset", [-0.040, 0.040], ids=["lowered", "raised"])
def test_zero_level_of_either_sign(offset):
    found = locked_figures(locked_run(offset=offset), PARAMETERS)
    print(f"PHI3 {offset * 1e3:+.0f} mV: zero_mv {found['zero_mv']:.4f}, signed {found['zero_signed_mv']:+.4f}")
    assert found["zero_mv"] == pytest.approx(40.0, abs=0.1)
    assert found["zero_signed_mv"] == pytest.approx(offset * 1e3, abs=0.1)
    assert found["phi3_min"] == pytest.approx(offset, abs=1e-4)


@pytest.mark.parametrize("first, second", [(-0.030, 0.010), (0.010, -0.030), (0.030, -0.010), (-0.010, 0.030)])
def test_unequal_minima_in_both_orders(first, second):
    # Two neighbouring minima among the last 10 periods, the larger distance from 0 V first or second
    offsets = {round(MEASURED[4], 12): first, round(MEASURED[5], 12): second}
    found = locked_figures(locked_run(offsets=offsets), PARAMETERS)
    larger = first if abs(first) > abs(second) else second
    print(f"minima {first * 1e3:+.0f} and {second * 1e3:+.0f} mV: zero_mv {found['zero_mv']:.4f}, signed {found['zero_signed_mv']:+.4f}")
    assert found["zero_mv"] == pytest.approx(30.0, abs=0.1)
    assert found["zero_signed_mv"] == pytest.approx(larger * 1e3, abs=0.1)
    assert found["phase_error_deg"] == pytest.approx(0.0, abs=0.1)


@pytest.mark.parametrize("first, second", [(-2e-9, 5e-9), (5e-9, -2e-9), (2e-9, -5e-9), (-5e-9, 2e-9)])
def test_unequal_phase_errors_in_both_orders(first, second):
    shifts = {round(MEASURED[4], 12): first, round(MEASURED[5], 12): second}
    found = locked_figures(locked_run(shifts=shifts), PARAMETERS)
    larger = first if abs(first) > abs(second) else second
    print(f"minima {first * 1e9:+.0f} and {second * 1e9:+.0f} ns: {found['phase_error_deg']:.4f} deg, signed {found['phase_error_signed_deg']:+.4f}")
    assert found["phase_error_deg"] == pytest.approx(18.0, abs=0.1)
    assert found["phase_error_signed_deg"] == pytest.approx(larger / PERIOD * 360, abs=0.1)
    assert found["zero_mv"] == pytest.approx(0.0, abs=0.1)


def test_script_prints_magnitudes_of_an_early_low_phase(tmp_path):
    # PHI3 6 ns early and 40 mV low printed -21.6 deg and -40 mV, inside rows of 14 deg and 20 mV
    write_run(tmp_path, locked_run(shift=-6e-9, offset=-0.040))
    done = run_post(tmp_path)
    print(done.stdout, done.stderr)
    assert done.returncode == 0
    printed = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    assert float(printed["phase_error_deg"]) == pytest.approx(21.6, abs=0.1)
    assert float(printed["phase_error_signed_deg"]) == pytest.approx(-21.6, abs=0.1)
    assert float(printed["zero_mv"]) == pytest.approx(40.0, abs=0.1)
    assert float(printed["zero_signed_mv"]) == pytest.approx(-40.0, abs=0.1)


def test_step_of_a_square_wave():
    waves = locked_run()
    waves["v(phi3)"] = np.where(waves["v(phi3)"] > 0.6, 1.2, 0.0)
    found = locked_figures(waves, PARAMETERS)
    print(found["step_2ns"])
    assert found["step_2ns"] == pytest.approx(1.0)


def test_clock_drive_energy_by_hand():
    # 10 uA from CLK while it is high (half of each period at 1.2 V) is 0.6 pJ a period
    found = locked_figures(locked_run(clock_current=10e-6), PARAMETERS)
    print(found["clk_energy_pj"])
    assert found["clk_energy_pj"] == pytest.approx(0.6, rel=0.01)


def test_free_ring_by_hand():
    time = np.arange(0, STOP, STEP)
    waves = locked_run()
    waves["v(phi3)"] = 0.6 + 0.1 * np.sin(2 * math.pi * 9.5e6 * time)
    found = free_figures(waves, {**PARAMETERS, "hold": 1})
    print(found)
    assert found["freq_mhz"] == pytest.approx(9.5, rel=1e-3)
    assert found["free_swing_mv"] == pytest.approx(200.0, rel=1e-3)


def test_free_decay_prints_no_frequency():
    time = np.arange(0, STOP, STEP)
    waves = locked_run()
    waves["v(phi3)"] = 0.6 + 0.1 * np.exp(-time / 0.2e-6) * np.sin(2 * math.pi * 9.5e6 * time)
    found = free_figures(waves, {**PARAMETERS, "hold": 1})
    print(found)
    assert "freq_mhz" not in found
    assert found["free_swing_mv"] < 10


# Past each limit
def test_swing_below_the_limit():
    with pytest.raises(BenchError, match="does not drive it"):
        locked_figures(locked_run(swing=0.009), PARAMETERS)


def test_swing_at_the_limit():
    found = locked_figures(locked_run(swing=0.0101), PARAMETERS)
    print(found["phi3_max"] - found["phi3_min"])


def test_unsettled_swing():
    # Growth of 8% over 4 us spreads the last 10 cycles by 0.08 x 0.9 / 4 / 1.07, 1.7%
    with pytest.raises(BenchError, match="before PHI3 settles"):
        locked_figures(locked_run(growth=0.08), PARAMETERS)


def test_settled_within_the_limit():
    # Growth of 3% spreads them by 0.7%
    found = locked_figures(locked_run(growth=0.03), PARAMETERS)
    print(found)


def test_too_few_clock_edges():
    waves = locked_run()
    short = waves["time"] < 10.4 * PERIOD
    with pytest.raises(BenchError, match="fewer than 11"):
        locked_figures({name: values[short] for name, values in waves.items()}, PARAMETERS)


def test_clock_that_never_falls():
    waves = locked_run()
    waves["v(clk)"] = np.full_like(waves["time"], VDD)
    with pytest.raises(BenchError, match="falling edge of CLK"):
        locked_figures(waves, PARAMETERS)


def test_free_run_too_short():
    waves = locked_run()
    short = waves["time"] < 25 * PERIOD
    with pytest.raises(BenchError, match="less than 30 CLK periods"):
        free_figures({name: values[short] for name, values in waves.items()}, {**PARAMETERS, "hold": 1})


# Runs cut short of the deck's stop time
@pytest.mark.parametrize("hold", [0, 1])
def test_run_cut_at_3_us_fails(tmp_path, hold):
    # Both readings still find enough periods in the first 3.05 us to print figures
    waves = locked_run()
    short = waves["time"] <= 3.05e-6
    write_run(tmp_path, {name: values[short] for name, values in waves.items()}, PARAMETER_TEXT.replace("deck_hold = 0", f"deck_hold = {hold}"))
    done = run_post(tmp_path)
    print(done.stdout, done.stderr)
    assert done.returncode == 1
    assert "cut short" in done.stderr
    assert " = " not in done.stdout


def test_run_one_step_short_passes():
    time = np.arange(0, STOP, STEP)
    print(f"last sample {time[-1]:.12e} s, stop {STOP:.12e} s")
    check_end(time, PARAMETERS)
    check_end(np.append(time, STOP), PARAMETERS)


def test_run_just_past_one_step_short_fails():
    # 2e-9 of the stop time lies past the 1e-9 allowed for rounding
    time = np.array([0.0, STOP - STEP - 2e-9 * STOP])
    with pytest.raises(BenchError, match="cut short"):
        check_end(time, PARAMETERS)


# Files
def test_script_prints_figures(tmp_path):
    write_run(tmp_path, locked_run(shift=1e-9))
    done = run_post(tmp_path)
    print(done.stdout, done.stderr)
    assert done.returncode == 0
    assert "phase_error_deg = 3.6" in done.stdout
    assert "freq_mhz = 10" in done.stdout


def test_missing_waveforms(tmp_path):
    tmp_path.joinpath("clock_topup_parameters.txt").write_text(PARAMETER_TEXT)
    done = run_post(tmp_path)
    print(done.stderr)
    assert done.returncode == 1
    assert "clock_topup.txt is missing" in done.stderr


def test_missing_parameters(tmp_path):
    write_run(tmp_path, locked_run(), parameters=None)
    done = run_post(tmp_path)
    print(done.stderr)
    assert done.returncode == 1
    assert "clock_topup_parameters.txt is missing" in done.stderr


@pytest.mark.parametrize(
    "text, message",
    [
        (PARAMETER_TEXT.replace("deck_hold = 0\n", ""), "no hold$"),
        (PARAMETER_TEXT.replace("deck_stop = 4e-06\n", ""), "no stop$"),
        (PARAMETER_TEXT.replace("deck_step = 1e-10\n", ""), "no step$"),
        (PARAMETER_TEXT.replace("1e7", "ten"), "is no number"),
        (PARAMETER_TEXT.replace("1e7", "0"), "freq must be positive"),
        (PARAMETER_TEXT.replace("1e-10", "0"), "step must be positive"),
        (PARAMETER_TEXT.replace("4e-06", "0"), "stop must be positive"),
        (PARAMETER_TEXT.replace("1.2", "-1.2"), "not negative"),
        ("vdd 1.2\n", "unparsed line"),
    ],
)
def test_garbled_parameters(tmp_path, text, message):
    path = tmp_path / "clock_topup_parameters.txt"
    path.write_text(text)
    with pytest.raises(BenchError, match=message):
        read_parameters(path)


def test_garbled_waveforms(tmp_path):
    write_run(tmp_path, locked_run())
    path = tmp_path / "clock_topup.txt"
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace(lines[100].split()[1], "nan?")
    path.write_text("\n".join(lines) + "\n")
    done = run_post(tmp_path)
    print(done.stderr)
    assert done.returncode == 1
    assert "unparsed line" in done.stderr


def test_wrong_header(tmp_path):
    write_run(tmp_path, locked_run())
    path = tmp_path / "clock_topup.txt"
    text = path.read_text().replace("v(clk)", "v(clkb)", 1)
    path.write_text(text)
    done = run_post(tmp_path)
    print(done.stderr)
    assert done.returncode == 1
    assert "header" in done.stderr
