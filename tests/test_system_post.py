# Tests of the system bench's figures

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import driver_patterns  # noqa: E402
from test_driver_benches import LOAD, VDD, figures_of, refused, with_bits, write_run  # noqa: E402

SYSTEM_NAMES = ("time", "v(d)", "v(clk)", "v(clkq)", "v(phi1)", "v(phi2)", "v(phi3)", "v(phi4)", "v(out)", "v(outb)", "energy_vdd")


def write_system(folder, run_length=4, drop=None, garble=None, **given):
    """Write system.txt and its parameters from the energy bench's ideal waveforms, with CLKQ added."""
    write_run(folder, "energy", run_length=run_length, **given)
    energy = folder / "energy.txt"
    lines = energy.read_text().splitlines()
    header = lines[0].split()
    table = np.loadtxt(energy, skiprows=1)
    columns = {name: table[:, index] for index, name in enumerate(header)}
    period = 1 / given.get("freq", 1e7)
    columns["v(clkq)"] = np.interp(columns["time"] - period / 4, columns["time"], columns["v(clk)"])
    names = [name for name in SYSTEM_NAMES if name != drop]
    np.savetxt(folder / "system.txt", np.column_stack([columns[name] for name in names]), fmt="%.8e", header=" ".join(names), comments=" ")
    if garble:
        text = (folder / "system.txt").read_text().splitlines()
        text[garble] = text[garble].replace("e", "x", 1)
        (folder / "system.txt").write_text("\n".join(text) + "\n")
    (folder / "system_parameters.txt").write_text((folder / "energy_parameters.txt").read_text())
    energy.unlink()
    (folder / "energy_parameters.txt").unlink()
    return folder


def measured(run_length=4):
    return [number for numbers in driver_patterns.measured_bits(run_length).values() for number in numbers]


def test_supply_energy_by_hand(tmp_path):
    # 0.1 C V f from VDD is 0.1 C V^2 = 0.288 pJ a period at 2 pF and 1.2 V; twice or half is wrong
    write_system(tmp_path, supply_current=0.1 * LOAD * VDD * 1e7)
    figures, _ = figures_of("system", tmp_path)
    assert figures["energy_pj"] == pytest.approx(0.1 * LOAD * VDD**2 * 1e12, rel=1e-3)
    assert figures["energy_ratio"] == pytest.approx(0.1, rel=1e-3)


def test_one_pulse_adds_its_share_of_the_mean(tmp_path):
    # 1 pC from VDD inside one counted window adds 1.2 pJ / (number of counted bits) to the mean
    numbers = measured()
    centre = numbers[0] * 1e-7 + 1.25e-7
    write_system(tmp_path, supply_current=0.1 * LOAD * VDD * 1e7, supply_pulses=[(centre, 1e-9, 1e-12)])
    figures, _ = figures_of("system", tmp_path)
    expected = 0.1 * LOAD * VDD**2 * 1e12 + VDD * 1.0 / len(numbers)
    assert figures["energy_pj"] == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("order", ["early_higher", "late_higher"])
def test_highest_logic0_level_in_both_orders(tmp_path, order):
    early, late = 3, 12
    levels = {early: 0.040, late: 0.020} if order == "early_higher" else {early: 0.020, late: 0.040}
    write_system(tmp_path, idle=with_bits(0.005, levels))
    figures, output = figures_of("system", tmp_path)
    assert figures["zero_mv"] == pytest.approx(40.0, rel=1e-3)
    worst = early if order == "early_higher" else late
    assert f"highest logic-0 level at bit {worst}" in output


def test_supply_at_zero_is_refused(tmp_path):
    write_system(tmp_path, supply_current=0.0)
    refused("system", tmp_path, "at or below zero")


def test_supply_just_above_zero_is_accepted(tmp_path):
    write_system(tmp_path, supply_current=1e-6 * LOAD * VDD * 1e7)
    figures, _ = figures_of("system", tmp_path)
    assert figures["energy_ratio"] == pytest.approx(1e-6, rel=1e-2)


def test_missing_supply_column_is_refused(tmp_path):
    write_system(tmp_path, drop="energy_vdd", supply_current=0.1 * LOAD * VDD * 1e7)
    refused("system", tmp_path, "lacks the columns energy_vdd")


def test_garbled_row_is_refused(tmp_path):
    write_system(tmp_path, garble=40, supply_current=0.1 * LOAD * VDD * 1e7)
    refused("system", tmp_path, "is not a number")


def test_missing_parameters_are_refused(tmp_path):
    write_system(tmp_path, supply_current=0.1 * LOAD * VDD * 1e7)
    (tmp_path / "system_parameters.txt").unlink()
    refused("system", tmp_path, "missing")


def test_short_run_length_is_refused(tmp_path):
    write_system(tmp_path, run_length=2, supply_current=0.1 * LOAD * VDD * 1e7)
    refused("system", tmp_path, "is not a whole number above")


def test_cut_run_is_refused(tmp_path):
    write_system(tmp_path, supply_current=0.1 * LOAD * VDD * 1e7, stop=1.0e-6)
    refused("system", tmp_path, "outside the simulated time")
