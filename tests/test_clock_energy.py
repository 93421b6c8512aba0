# Energy study of the power clock: decks and figures

import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

import numpy as np
import pytest

from adiabatic import spice_reader

ROOT = Path(__file__).resolve().parents[1]
POST = ROOT / "benches" / "clock_energy_post.py"
CELLS = (ROOT / "cells" / "cmos_gates.spice", ROOT / "cells" / "power_clock.spice")
sys.path.insert(0, str(ROOT / "benches"))

import make_clock_energy  # noqa: E402
from clock_energy_post import BenchError, figures, read_values, read_waveforms  # noqa: E402
from make_clock_energy import DECK_NAMES, LOADS, columns, parts, shared  # noqa: E402

VDD = 1.2
FREQUENCY = 10e6
PERIOD = 1 / FREQUENCY
STEP = 1e-9
STOP = 20.125 * PERIOD
DC_CURRENT = 50e-6


# Decks
def deck_text(copies):
    return (ROOT / "benches" / f"{DECK_NAMES[copies]}.sp").read_text()


def split_netlist(copies, folder):
    """The deck's split clock as a flat netlist, its supplies joined into vdd and ground named vss."""
    lines = []
    for line in deck_text(copies).splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x") or words[0].lower() == "xwhole":
            continue
        nets = ["vss" if word == "0" else re.sub(r"^vdd_\w+$", "vdd", word) for word in words[1:]]
        lines.append(" ".join([words[0]] + nets))
    path = folder / f"split{copies}.spice"
    path.write_text(".subckt split phi1 phi2 phi3 phi4 clk clkq vdd vss\n" + "\n".join(lines) + "\n.ends split\n")
    netlists = spice_reader.read(*CELLS, path)
    return spice_reader.flatten(netlists, "split")


def device_rows(netlist, rename=lambda text: text):
    return Counter(
        (rename(device.name.lower()), device.model.lower(), tuple(rename(net.lower()) for net in device.nets), tuple(sorted(device.params.items())))
        for device in netlist.devices
    )


def cell_rows():
    return device_rows(spice_reader.flatten(spice_reader.read(*CELLS), "power_clock"))


def test_decks_equal_the_generator():
    for copies in DECK_NAMES:
        print(f"comparing {DECK_NAMES[copies]}.sp with the generator")
        assert deck_text(copies) == make_clock_energy.deck(copies)


def test_split_clock_is_wired_as_the_cell(tmp_path):
    split = device_rows(split_netlist(1, tmp_path))
    whole = cell_rows()
    print(f"{sum(whole.values())} devices in power_clock")
    assert split == whole


def test_pair_doubles_the_tanks_and_switch_stages(tmp_path):
    flat = split_netlist(2, tmp_path)
    merged = device_rows(flat, rename=lambda text: re.sub(r"_2(?=_|$)", "", text))
    whole = cell_rows()
    scaled = Counter({row: count for row, count in whole.items() if re.match(r"xt\d_|xw\d_x(nb|pb|sn|sp)", row[0])})
    print(f"{sum(scaled.values())} of {sum(whole.values())} devices repeated")
    assert merged == whole + scaled

    # Check that no copy is left without its own driver or load
    pins = Counter(net.lower() for device in flat.devices for net in device.nets)
    assert [net for net, count in pins.items() if count < 2] == []


def part_of(instance):
    """The supply that an instance of the split clock must sit on."""
    found = re.match(r"x(bias|t(\d))|x(ic|iq)|xw(\d)_(xp_xd|xp_xn|xnb|xpb|xs)", instance)
    assert found, instance
    if found.group(1) == "bias":
        return "bias"
    if found.group(2):
        return f"tank{found.group(2)}"
    if found.group(3):
        return "clock_inverters"
    kind = {"xp_xd": "delay", "xp_xn": "gates", "xnb": "drivers", "xpb": "drivers", "xs": "switches"}[found.group(5)]
    return f"w{found.group(4)}_{kind}"


@pytest.mark.parametrize("copies", sorted(DECK_NAMES))
def test_each_part_sits_on_its_own_supply(copies):
    text = deck_text(copies)
    supplies = {}
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].startswith("x") or words[0] == "xwhole":
            continue
        nets = [word for word in words[1:] if word.startswith("vdd")]
        supplies.setdefault(part_of(words[0]), set()).update(nets)
    assert supplies == {part: {f"vdd_{part}"} for part in parts()}

    # Check that each supply has its source and its integral
    for part in parts():
        assert len(re.findall(rf"^v{part} vdd_{part} 0 \{{vdd\}}$", text, re.M)) == 1
        assert f"let energy_{part} = integ(-v(vdd_{part})*i(v{part}))" in text
    assert len(re.findall(r"^xwhole .* vdd_whole 0 power_clock$", text, re.M)) == 1


@pytest.mark.parametrize("copies", sorted(DECK_NAMES))
def test_loads_follow_the_bits(copies):
    text = deck_text(copies)
    for phase, load in LOADS.items():
        written = re.search(rf"^\.param cphi{phase}=(\S+)$", text, re.M).group(1)
        assert spice_reader.value(written) == pytest.approx(copies * load, rel=1e-9)
        assert len(re.findall(rf"^xt{phase}(_\d)? phi{phase} ", text, re.M)) == copies
        assert len(re.findall(rf"^xw{phase}_xsn(_\d)? phi{phase} ", text, re.M)) == copies

        # Check that the whole cell carries the load of one bit
        whole = re.search(rf"^cwhole{phase} whole_phi{phase} 0 (\S+)$", text, re.M).group(1)
        if whole == f"{{cphi{phase}}}":
            whole = written
        assert spice_reader.value(whole) == pytest.approx(load, rel=1e-9)


def test_shared_parts():
    assert [part for part in parts() if shared(part)] == [
        "bias", "clock_inverters", "w1_delay", "w1_gates", "w2_delay", "w2_gates", "w3_delay", "w3_gates", "w4_delay", "w4_gates",
    ]


# Synthetic runs
def power_of(part):
    """A distinct supply power for each part, 1 to 23 uW."""
    return (parts().index(part) + 1) * 1e-6


def synthetic_run(copies=1, stop=STOP, parts_error=0.0, dips=None, peaks=None):
    """Energies that grow at a steady power, and phases that swing 0 to VDD.

    parts_error is the excess of the parts over the whole cell. dips and peaks map a time to a phase level
    that replaces the sine in the 2 ns around it.
    """
    time = np.arange(0, stop + STEP / 2, STEP)
    waves = {"time": time}
    for phase in LOADS:
        voltage = VDD / 2 * (1 - np.cos(2 * np.pi * FREQUENCY * time - (phase - 1) * np.pi / 2))
        for changes in (dips or {}, peaks or {}):
            for moment, level in changes.items():
                voltage = np.where(np.abs(time - moment) <= 1e-9, level, voltage)
        waves[f"v(phi{phase})"] = voltage
    total = 0.0
    for part in parts():
        waves[f"energy_{part}"] = power_of(part) * time
        total += power_of(part)
    waves["energy_clk"] = 1e-8 * time
    waves["energy_whole"] = total / (1 + parts_error) * time
    return waves


def parameters_of(copies=1, stop=STOP):
    values = {"vdd": VDD, "freq": FREQUENCY, "stop": stop, "step": STEP, "maxstep": STEP, "copies": copies}
    values.update({f"cphi{phase}": copies * load for phase, load in LOADS.items()})
    return values


CURRENTS = {f"dc_tank{phase}": DC_CURRENT for phase in LOADS}


def write_run(folder, copies=1, waves=None, parameters=None, currents=None):
    name = DECK_NAMES[copies]
    waves = waves if waves is not None else synthetic_run(copies)
    parameters = parameters if parameters is not None else parameters_of(copies)
    currents = currents if currents is not None else CURRENTS
    folder.mkdir(parents=True, exist_ok=True)
    names = list(waves)
    rows = np.column_stack([waves[column] for column in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    (folder / f"{name}.txt").write_text("\n".join(lines) + "\n")
    (folder / f"{name}_parameters.txt").write_text("".join(f"deck_{key} = {value:.12e}\n" for key, value in parameters.items()))
    (folder / f"{name}_op.txt").write_text("".join(f"{key} = {value:.12e}\n" for key, value in currents.items()))
    return folder


def run_post(folder, copies=1):
    result = subprocess.run(
        [sys.executable, str(POST), DECK_NAMES[copies], str(folder)], capture_output=True, text=True, cwd=ROOT
    )
    found = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        found[name] = float(value)
    return result, found


def test_figures_of_a_steady_run():
    found = figures(synthetic_run(), parameters_of(), CURRENTS)
    for part in parts():
        assert found[f"{part}_pj"] == pytest.approx(power_of(part) * PERIOD * 1e12, rel=1e-9)
    assert found["bias_pj"] == pytest.approx(0.1, rel=1e-9)

    # tank1 is the second part: 2 uW, 0.2 pJ, less 50 uA x 1.2 V x 100 ns = 6 pJ at rest
    assert found["tank1_dc_pj"] == pytest.approx(6.0, rel=1e-9)
    assert found["tank1_switching_pj"] == pytest.approx(0.2 - 6.0, rel=1e-9)

    # w3 holds parts 15 to 18
    assert found["w3_pj"] == pytest.approx((15 + 16 + 17 + 18) * 0.1, rel=1e-9)
    shared_sum = sum(power_of(part) for part in parts() if shared(part)) * PERIOD * 1e12
    total = sum(power_of(part) for part in parts()) * PERIOD * 1e12
    assert found["shared_pj"] == pytest.approx(shared_sum, rel=1e-9)
    assert found["parts_pj"] == pytest.approx(total, rel=1e-9)
    assert found["whole_pj"] == pytest.approx(total, rel=1e-9)
    assert found["sum_error_pct"] == pytest.approx(0.0, abs=1e-6)
    assert found["drift_pct"] == pytest.approx(0.0, abs=1e-6)
    assert found["per_bit_n1_pj"] == pytest.approx(total, rel=1e-9)
    assert found["per_bit_n4_pj"] == pytest.approx(shared_sum / 4 + total - shared_sum, rel=1e-9)
    assert found["per_bit_n16_pj"] == pytest.approx(shared_sum / 16 + total - shared_sum, rel=1e-9)
    assert found["clk_pj"] == pytest.approx(1e-3, rel=1e-9)
    assert found["cv2_phi3_pj"] == pytest.approx(2.203 * 1.44, rel=1e-9)
    assert found["cv2_pj"] == pytest.approx((0.122 + 0.146 + 2.203 + 0.052) * 1.44, rel=1e-9)
    assert found["phi1_min_mv"] == pytest.approx(0.0, abs=0.1)
    assert found["phi1_max_mv"] == pytest.approx(1200.0, abs=0.1)


def test_pair_gives_the_energy_per_bit():
    found = figures(synthetic_run(2), parameters_of(2), CURRENTS)
    total = sum(power_of(part) for part in parts()) * PERIOD * 1e12
    assert found["per_bit_pj"] == pytest.approx(total / 2, rel=1e-9)
    assert found["cv2_phi3_pj"] == pytest.approx(2 * 2.203 * 1.44, rel=1e-9)
    assert found["single_pj"] == pytest.approx(total, rel=1e-9)
    assert found["per_bit_saving_pct"] == pytest.approx(50.0, rel=1e-9)
    assert "whole_pj" not in found and "sum_error_pct" not in found and "per_bit_n2_pj" not in found


@pytest.mark.parametrize("order", ["deeper first", "deeper last"])
def test_lowest_and_highest_phase_levels(order):
    early, late = 1.23e-6, 1.92e-6
    deep, shallow = (-0.030, -0.010) if order == "deeper first" else (-0.010, -0.030)
    high, low = (1.25, 1.23) if order == "deeper first" else (1.23, 1.25)
    waves = synthetic_run(dips={early: deep, late: shallow}, peaks={early + 50e-9: high, late + 50e-9: low})
    found = figures(waves, parameters_of(), CURRENTS)
    assert found["phi1_min_mv"] == pytest.approx(-30.0, abs=1e-6)
    assert found["phi1_max_mv"] == pytest.approx(1250.0, abs=1e-6)


@pytest.mark.parametrize("error, passes", [(0.0099, True), (0.0101, False), (-0.0099, True), (-0.0101, False)])
def test_parts_must_match_the_whole(tmp_path, error, passes):
    folder = write_run(tmp_path / "run", waves=synthetic_run(parts_error=error))
    result, found = run_post(folder)
    print(result.stderr)
    assert found["sum_error_pct"] == pytest.approx(100 * error, rel=1e-6)
    assert (result.returncode == 0) == passes
    if not passes:
        assert "beyond 1%" in result.stderr


@pytest.mark.parametrize("drift, passes", [(0.0099, True), (0.0101, False), (-0.0099, True), (-0.0101, False)])
def test_energy_must_settle(drift, passes):
    # Ramp the bias power over the window, so that the last period draws drift times the mean more than the first
    waves = synthetic_run()
    time = waves["time"]
    start = STOP - 10 * PERIOD
    total = sum(power_of(part) for part in parts()) * PERIOD
    slope = drift * total / (PERIOD**2 * (9 - 5 * drift))
    waves["energy_bias"] = waves["energy_bias"] + slope * np.clip(time - start, 0, None) ** 2 / 2
    waves["energy_whole"] = sum(waves[f"energy_{part}"] for part in parts())
    if passes:
        found = figures(waves, parameters_of(), CURRENTS)
        assert found["drift_pct"] == pytest.approx(100 * drift, rel=1e-4)
    else:
        with pytest.raises(BenchError, match="before the energy settles"):
            figures(waves, parameters_of(), CURRENTS)


def test_whole_that_draws_nothing_fails():
    waves = synthetic_run()
    waves["energy_whole"] = np.zeros_like(waves["time"])
    with pytest.raises(BenchError, match="cannot be compared"):
        figures(waves, parameters_of(), CURRENTS)


@pytest.mark.parametrize("periods, passes", [(20.0, True), (19.99, False)])
def test_window_needs_ten_settled_periods(periods, passes):
    stop = periods * PERIOD
    waves = synthetic_run(stop=stop)
    if passes:
        figures(waves, parameters_of(stop=stop), CURRENTS)
    else:
        with pytest.raises(BenchError, match="before 10 periods of settling"):
            figures(waves, parameters_of(stop=stop), CURRENTS)


@pytest.mark.parametrize("short, passes", [(STEP, True), (1.01 * STEP, False)])
def test_cut_run_fails(short, passes):
    waves = synthetic_run()
    parameters = parameters_of(stop=waves["time"][-1] + short)
    if passes:
        figures(waves, parameters, CURRENTS)
    else:
        with pytest.raises(BenchError, match="cut short"):
            figures(waves, parameters, CURRENTS)


def test_complete_run_passes(tmp_path):
    result, found = run_post(write_run(tmp_path / "run"))
    assert result.returncode == 0, result.stderr
    assert found["whole_pj"] == pytest.approx(found["parts_pj"], rel=1e-9)


@pytest.mark.parametrize("missing", ["clock_energy.txt", "clock_energy_parameters.txt", "clock_energy_op.txt"])
def test_missing_file_fails(tmp_path, missing):
    folder = write_run(tmp_path / "run")
    (folder / missing).unlink()
    result, found = run_post(folder)
    assert result.returncode == 1 and found == {}
    assert "is missing" in result.stderr


@pytest.mark.parametrize(
    "file, text, message",
    [
        ("clock_energy.txt", "time v(phi1)\n0 0\n1e-9 0\n", "header is"),
        ("clock_energy_parameters.txt", "deck_vdd 1.2\n", "unparsed line"),
        ("clock_energy_parameters.txt", "deck_vdd = 1.2\n", "no freq"),
        ("clock_energy_parameters.txt", "deck_vdd = high\n", "is no number"),
        ("clock_energy_op.txt", "dc_tank1 = -5e-05\ndc_tank2 = 5e-05\ndc_tank3 = 5e-05\ndc_tank4 = 5e-05\n", "finite and positive"),
        ("clock_energy_op.txt", "dc_tank1 = 5e-05\ndc_tank1 = 5e-05\ndc_tank3 = 5e-05\ndc_tank4 = 5e-05\n", "given twice"),
        ("clock_energy_op.txt", "dc_tank5 = 5e-05\n", "unknown name"),
    ],
)
def test_garbled_file_fails(tmp_path, file, text, message):
    folder = write_run(tmp_path / "run")
    (folder / file).write_text(text)
    result, found = run_post(folder)
    assert result.returncode == 1 and found == {}
    assert message in result.stderr


def test_garbled_waveform_line_fails(tmp_path):
    folder = write_run(tmp_path / "run")
    path = folder / "clock_energy.txt"
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace(lines[100].split()[3], "nan(ind)")
    path.write_text("\n".join(lines) + "\n")
    result, found = run_post(folder)
    assert result.returncode == 1 and found == {}
    assert "unparsed line" in result.stderr


def test_parameters_of_the_other_deck_fail(tmp_path):
    folder = write_run(tmp_path / "run", parameters=parameters_of(copies=2))
    result, found = run_post(folder)
    assert result.returncode == 1 and found == {}
    assert "give copies = 2" in result.stderr


def test_columns_follow_the_deck():
    assert columns(1) == columns(2) and columns(1)[-1] == "energy_whole"
    for copies in DECK_NAMES:
        written = re.search(r"^wrdata \S+ (.*)$", deck_text(copies), re.M).group(1).split()
        assert written == columns(copies)[1:]


def test_reader_refuses_a_foreign_line(tmp_path):
    path = tmp_path / "values.txt"
    path.write_text("deck_vdd = 1.2\ndeck_freq = 1e7\nother = 3\n")
    with pytest.raises(BenchError, match="unparsed line"):
        read_values(path, ("vdd", "freq"), prefix="deck_")
    with pytest.raises(BenchError, match="is missing"):
        read_waveforms(tmp_path / "none.txt", columns(1))
