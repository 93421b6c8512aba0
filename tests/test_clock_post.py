# Power-clock bench: figures from synthetic waveforms

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
POST = ROOT / "benches" / "clock_post.py"
sys.path.insert(0, str(ROOT / "benches"))

import clock_post  # noqa: E402
from clock_post import BenchError, check_end, figures  # noqa: E402

VDD = 1.2
FREQUENCY = 9.5e6
STEP = 0.5e-9
STOP = 20e-6
MIDDLE = 0.6
PARAMETERS = "deck_vdd = 1.2\ndeck_stop = 2e-05\ndeck_step = 5e-10\n"


def growing_sine(swing, rate, start=0.01, frequency=FREQUENCY, current=1e-3, stop=STOP):
    """A sine whose peak-to-peak swing rises from start to swing as 1 - exp(-rate t), and a fixed supply."""
    time = np.arange(0, stop, STEP)
    envelope = swing - (swing - start) * np.exp(-rate * time)
    voltage = MIDDLE + 0.5 * envelope * np.sin(2 * math.pi * frequency * time)
    return time, voltage, np.full_like(time, current)


def write_run(folder, time, voltage, supply, header="time v(phi3) i(vvdd)", parameters=PARAMETERS):
    folder.mkdir(parents=True, exist_ok=True)
    rows = "\n".join(f"{t:.9e} {v:.9e} {-i:.9e}" for t, v, i in zip(time, voltage, supply))
    (folder / "clock.txt").write_text(f"{header}\n{rows}\n")
    if parameters is not None:
        (folder / "clock_parameters.txt").write_text(parameters)


def run_post(folder):
    return subprocess.run([sys.executable, str(POST), str(folder)], capture_output=True, text=True)


# Figures against hand values
def test_figures_of_a_settled_sine():
    time, voltage, current = growing_sine(0.33, 2e6)
    found = figures(time, voltage, current, VDD)
    print({name: round(value, 5) for name, value in found.items()})

    # The envelope is at 90% once exp(-2e6 t) = (0.33 - 0.297) / (0.33 - 0.01) = 0.103, at t = 1.136 us.
    # A cycle's swing is the envelope at its middle, so the first cycle at 90% ends half a period to one
    # and a half periods later.
    crossing = -math.log((0.33 - 0.9 * 0.33) / (0.33 - 0.01)) / 2e6
    period = 1 / FREQUENCY
    assert crossing * 1e6 == pytest.approx(1.136, abs=1e-3)
    assert (crossing + period / 2) * 1e6 <= found["startup_us"] <= (crossing + 1.5 * period) * 1e6
    assert found["freq_mhz"] == pytest.approx(9.5, rel=1e-4)
    assert found["amp_phi3"] == pytest.approx(0.33, rel=1e-3)
    assert found["phi3_min"] == pytest.approx(0.435, abs=1e-3)
    assert found["phi3_max"] == pytest.approx(0.765, abs=1e-3)
    assert found["supply_ua"] == pytest.approx(1000, rel=1e-9)

    # 1 mA from 1.2 V for one period of 9.5 MHz is 126.3 pJ
    assert found["energy_pj"] == pytest.approx(126.3, rel=1e-3)


def test_script_prints_every_figure(tmp_path):
    write_run(tmp_path, *growing_sine(0.33, 2e6))
    done = run_post(tmp_path)
    print(done.stdout)
    assert done.returncode == 0, done.stderr
    names = [line.split(" = ")[0] for line in done.stdout.splitlines()]
    assert names == ["freq_mhz", "startup_us", "phi3_min", "phi3_max", "amp_phi3", "supply_ua", "energy_pj"]


# Cases past each limit
def test_swing_below_the_oscillation_limit_fails():
    time, voltage, current = growing_sine(0.009, 2e6, start=0.009)
    with pytest.raises(BenchError, match="does not oscillate"):
        figures(time, voltage, current, VDD)


def test_swing_just_above_the_oscillation_limit_passes():
    time, voltage, current = growing_sine(0.011, 2e6, start=0.011)
    print(figures(time, voltage, current, VDD))


def test_amplitude_still_growing_at_the_end_fails():
    # 1 - exp(-1e5 t) is still 1.35% short at 20 us and moves more than 1% over the last 10 cycles
    time, voltage, current = growing_sine(0.33, 1e5)
    with pytest.raises(BenchError, match="before the amplitude settles"):
        figures(time, voltage, current, VDD)


def test_too_few_cycles_fail():
    time, voltage, current = growing_sine(0.33, 2e6, frequency=0.4e6)
    with pytest.raises(BenchError, match="rising crossings"):
        figures(time, voltage, current, VDD)


# Runs cut short of the deck's stop time
def test_run_cut_at_4_us_fails(tmp_path):
    # The sine has settled by 4 us, so every figure would still come out
    cut = growing_sine(0.33, 2e6, stop=4e-6)
    found = figures(*cut, VDD)
    print(f"figures of the cut run: {found}")
    write_run(tmp_path, *cut)
    done = run_post(tmp_path)
    print(done.stderr)
    assert done.returncode == 1
    assert "cut short" in done.stderr
    assert done.stdout == ""


def test_run_one_step_short_passes():
    time = np.arange(0, STOP, STEP)
    print(f"last sample {time[-1]:.12e} s, stop {STOP:.12e} s")
    check_end(time, {"stop": STOP, "step": STEP})
    check_end(np.append(time, STOP), {"stop": STOP, "step": STEP})


def test_run_just_past_one_step_short_fails():
    # 2e-9 of the stop time lies past the 1e-9 allowed for rounding
    time = np.array([0.0, STOP - STEP - 2e-9 * STOP])
    with pytest.raises(BenchError, match="cut short"):
        check_end(time, {"stop": STOP, "step": STEP})


@pytest.mark.parametrize("missing", ["stop", "step"])
def test_missing_stop_or_step_fails(tmp_path, missing):
    lines = [line for line in PARAMETERS.splitlines() if not line.startswith(f"deck_{missing} ")]
    write_run(tmp_path, *growing_sine(0.33, 2e6), parameters="\n".join(lines) + "\n")
    done = run_post(tmp_path)
    print(done.stderr)
    assert done.returncode == 1
    assert f"no {missing}" in done.stderr


# Missing and garbled input
def test_missing_waveform_file_fails(tmp_path):
    (tmp_path / "clock_parameters.txt").write_text(PARAMETERS)
    done = run_post(tmp_path)
    print(done.stderr)
    assert done.returncode == 1
    assert "clock.txt is missing" in done.stderr
    assert done.stdout == ""


def test_missing_parameter_file_fails(tmp_path):
    write_run(tmp_path, *growing_sine(0.33, 2e6), parameters=None)
    done = run_post(tmp_path)
    print(done.stderr)
    assert done.returncode == 1
    assert "clock_parameters.txt is missing" in done.stderr


def test_missing_supply_parameter_fails(tmp_path):
    write_run(tmp_path, *growing_sine(0.33, 2e6), parameters="deck_stop = 2e-05\ndeck_step = 5e-10\n")
    done = run_post(tmp_path)
    print(done.stderr)
    assert done.returncode == 1
    assert "no vdd" in done.stderr


def test_garbled_row_fails(tmp_path):
    write_run(tmp_path, *growing_sine(0.33, 2e6))
    path = tmp_path / "clock.txt"
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    done = run_post(tmp_path)
    print(done.stderr)
    assert done.returncode == 1
    assert ":501: unparsed line" in done.stderr
    assert done.stdout == ""


def test_wrong_columns_fail(tmp_path):
    write_run(tmp_path, *growing_sine(0.33, 2e6), header="time v(phi1) i(vvdd)")
    done = run_post(tmp_path)
    print(done.stderr)
    assert done.returncode == 1
    assert "header" in done.stderr


def test_no_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert clock_post.main([]) == 1
