# Switch resistance tables

from pathlib import Path

import numpy as np
import pytest

from adiabatic import resistance
from adiabatic.resistance import ResistanceTable, read_table

ROOT = Path(__file__).resolve().parents[1]

# The stage-3 table gives 96 ohm for the 8 um discharge nMOS at PHI3 = 0.1 V and tt, about 770 ohm*um
HAND_RANGE_OHM_UM = (500, 1100)

# Above about 1e7 ohm*um the channel carries under 1 nA per um, where gate-induced drain leakage
# and the solver's current resolution, not the channel, set the figure
CONDUCTING_OHM_UM = 1e7


def planar_table():
    """A table of a + b x + c y + d x y on a grid of quarter volts, which bilinear interpolation meets exactly."""
    v_channel = np.linspace(0, 1, 5)
    v_gate = np.linspace(0, 1.5, 7)
    x, y = np.meshgrid(v_channel, v_gate, indexing="ij")
    return ResistanceTable("nmos", "tt", "rail", v_channel, v_gate, plane(x, y))


def plane(x, y):
    return 1000 + 512 * x + 256 * y + 128 * x * y


def written(tmp_path):
    rng = np.random.default_rng(7)
    table = ResistanceTable(
        "pmos", "ss_cold", "channel", np.linspace(0, 1.08, 10), np.linspace(0, 1.08, 10), rng.uniform(100, 1e9, (10, 10))
    )
    path = tmp_path / "table.txt"
    table.write(path)
    return table, path


def test_round_trip(tmp_path):
    table, path = written(tmp_path)
    back = read_table(path)
    print(path.read_text().splitlines()[0])
    assert (back.kind, back.corner, back.body) == ("pmos", "ss_cold", "channel")
    assert np.array_equal(back.v_channel, table.v_channel)
    assert np.array_equal(back.v_gate, table.v_gate)
    assert np.array_equal(back.ohm_um, table.ohm_um)


def test_rail_body_is_named_for_its_kind():
    assert planar_table().body == "vss"
    table = ResistanceTable("pmos", "tt", "rail", [0, 1], [0, 1], [[1, 2], [3, 4]])
    assert table.body == "vdd"
    with pytest.raises(ValueError, match="body"):
        ResistanceTable("nmos", "tt", "channel", [0, 1], [0, 1], [[1, 2], [3, 4]])


@pytest.mark.parametrize(
    "line, old, new, refused, phrase",
    [
        (1, "kind=pmos", "kind=nokit", 1, "unknown device kind"),
        (1, "v_gate=", "v_gates=", 1, "header must name"),
        (1, ":10 ", ":9 ", 3, "but the header's grid has"),
        (4, None, "garbled", 4, "no number"),
        (6, None, "nan", 6, "not finite"),
        (7, None, "-5.0", 7, "zero or negative"),
        (12, "end rows=10", "end rows=11", 12, "expected 'end rows=10'"),
    ],
)
def test_garbled_file_refused(tmp_path, line, old, new, refused, phrase):
    _, path = written(tmp_path)
    lines = path.read_text().splitlines()

    # Spoil one line, or the last value of a row
    if old is None:
        words = lines[line - 1].split()
        lines[line - 1] = " ".join(words[:-1] + [new])
    else:
        lines[line - 1] = lines[line - 1].replace(old, new, 1)
    path.write_text("\n".join(lines) + "\n")

    with pytest.raises(ValueError) as refusal:
        read_table(path)
    message = str(refusal.value)
    print(message)
    assert message.startswith(f"{path}:{refused}: ")
    assert phrase in message


@pytest.mark.parametrize("keep", [0.5, 0.99, "no end line", "cut last number"])
def test_truncated_file_refused(tmp_path, keep):
    _, path = written(tmp_path)
    text = path.read_text()

    # Cut the file mid-way, before its end line, or inside the last number of the last row
    if keep == "no end line":
        text = text[: text.index("end rows")]
    elif keep == "cut last number":
        text = text[: text.index("end rows") - 4]
    else:
        text = text[: int(len(text) * keep)]
    path.write_text(text)

    with pytest.raises(ValueError) as refusal:
        read_table(path)
    message = str(refusal.value)
    print(message)
    assert message.startswith(f"{path}:")
    assert message.split(":")[1].isdigit()


def test_empty_and_missing_files_refused(tmp_path):
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    for path, phrase in ((empty, ":1: empty file"), (tmp_path / "absent.txt", "no such table")):
        with pytest.raises(ValueError, match=phrase) as refusal:
            read_table(path)
        print(refusal.value)


def test_interpolation_between_grid_points():
    table = planar_table()
    v_channel = np.array([0.0, 0.125, 0.375, 0.5, 0.8125, 1.0, 1.0])
    v_gate = np.array([0.0, 1.375, 0.625, 0.75, 0.0625, 1.5, 0.25])
    expected = plane(v_channel, v_gate)
    found = table.resistance(v_channel, v_gate, 1.0)
    print("interpolated:", found)
    assert np.array_equal(found, expected)
    assert np.array_equal(table.resistance(v_channel, v_gate, 4.0), expected / 4)

    # Broadcast a column of channel voltages against a row of gate voltages
    grid = table.resistance(v_channel[:, None], v_gate[None, :], 2.0)
    assert grid.shape == (7, 7)
    assert np.array_equal(grid, plane(v_channel[:, None], v_gate[None, :]) / 2)


@pytest.mark.parametrize("axis", ["v_channel", "v_gate"])
def test_refusal_just_off_the_grid(axis):
    table = planar_table()
    top = {"v_channel": 1.0, "v_gate": 1.5}[axis]
    step = 0.25

    def at(value):
        point = {"v_channel": 0.5, "v_gate": 0.5, axis: value}
        return table.resistance(point["v_channel"], point["v_gate"], 1.0)

    # Refuse just below the grid and past half a step above it
    for value in (-1e-9, -0.01, top + 0.51 * step, top + 1.0, float("nan")):
        with pytest.raises(ValueError, match=axis) as refusal:
            at(value)
        print(refusal.value)

    # Take the edge value within half a step above the top
    assert at(top + 0.49 * step) == at(top)


def test_width_must_be_positive():
    with pytest.raises(ValueError, match="width"):
        planar_table().resistance(0.5, 0.5, 0.0)


def test_corners_of_the_limits_file():
    found = resistance.corners(ROOT / "signoff" / "driver.limits.toml")
    print(found)
    assert list(found) == ["tt", "ss", "ss_cold", "ff"]
    assert (found["tt"].process, found["tt"].vdd, found["tt"].temp) == ("tt", 1.2, 27)
    assert (found["ss_cold"].process, found["ss_cold"].vdd, found["ss_cold"].temp) == ("ss", 1.08, -40)
    assert (found["ff"].process, found["ff"].vdd, found["ff"].temp) == ("ff", 1.32, 125)


def test_unknown_corner_refused(tmp_path):
    with pytest.raises(ValueError, match="unknown corner 'nokit_corner'") as refusal:
        resistance.corner("nokit_corner")
    print(refusal.value)
    with pytest.raises(ValueError, match="unknown corner"):
        resistance.sweep("nmos", "nokit_corner", tmp_path / "run")
    with pytest.raises(ValueError, match="unknown corner"):
        resistance.gate_capacitance("pmos", "nokit_corner", tmp_path / "gate")
    assert not (tmp_path / "run").exists()


def test_nmos_sweep_at_tt(tmp_path):
    print("sweeping sg13_lv_nmos at tt in 0.1 V steps")
    table = resistance.sweep("nmos", "tt", tmp_path / "run", step=0.1)
    assert (table.kind, table.corner, table.body) == ("nmos", "tt", "vss")
    assert len(table.v_channel) == len(table.v_gate) == 13
    assert table.v_gate[-1] == 1.2

    # Check the trends where the channel conducts
    conducting = table.ohm_um < CONDUCTING_OHM_UM
    print(f"{conducting.sum()} of {conducting.size} points conduct")
    assert conducting.sum() >= 40
    for i in range(len(table.v_channel)):
        row = table.ohm_um[i, conducting[i]]
        assert np.all(np.diff(row) < 0), f"R does not fall with the gate at v_channel = {table.v_channel[i]:.1f} V"
    for j in range(len(table.v_gate)):
        column = table.ohm_um[conducting[:, j], j]
        assert np.all(np.diff(column) > 0), f"R does not rise with the channel at v_gate = {table.v_gate[j]:.1f} V"

    # Compare with the hand range of the stage-3 sizing
    value = float(table.resistance(0.1, 1.2, 1.0))
    print(f"R*W at v_channel = 0.1 V, v_gate = 1.2 V: {value:.0f} ohm*um, that is {value / 8:.0f} ohm for 8 um")
    assert HAND_RANGE_OHM_UM[0] <= value <= HAND_RANGE_OHM_UM[1]

    # Round-trip the real table
    table.write(tmp_path / "tt_nmos_vss.txt")
    assert np.array_equal(read_table(tmp_path / "tt_nmos_vss.txt").ohm_um, table.ohm_um)


def test_gate_capacitance_at_tt(tmp_path):
    # About 14 fF/um2 of oxide over 0.13 um, plus overlap and fringe
    for kind in ("nmos", "pmos"):
        value = resistance.gate_capacitance(kind, "tt", tmp_path / kind)
        print(f"{kind} gate capacitance at tt: {value * 1e15:.3f} fF/um")
        assert 1e-15 <= value <= 3e-15


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    folder = tmp_path / "run"
    with pytest.raises(RuntimeError, match="ngspice is not on the PATH") as refusal:
        resistance.sweep("nmos", "tt", folder, step=0.1)
    print(refusal.value)
    assert str(folder) in str(refusal.value)


def test_ngspice_error_fails(tmp_path):
    deck = "Unknown corner section\n.lib cornerMOSlv.lib mos_nokit\n.end\n"
    with pytest.raises(RuntimeError) as refusal:
        resistance.run_ngspice(tmp_path / "run", deck, "sweep.txt")
    print(refusal.value)
    assert str(tmp_path / "run") in str(refusal.value)


@pytest.mark.parametrize(
    "lines, phrase",
    [
        ([], "empty"),
        (["time v(gate)"], "columns"),
        (["time v(gate) i(vgate)", "0 0 0"], "rows, not 2"),
        (["time v(gate) i(vgate)", "0 0 0", "1e-12 0.1"], "garbled"),
        (["time v(gate) i(vgate)", "0 0 0", "1e-12 0.1 nan"], "garbled"),
        (["time v(gate) i(vgate)", "0 0 0", "1e-12 0.1 1e-6x"], "garbled"),
    ],
)
def test_bad_output_file_fails(tmp_path, lines, phrase):
    with pytest.raises(RuntimeError, match=phrase) as refusal:
        resistance.columns(lines, ["time", "v(gate)", "i(vgate)"], 2, tmp_path)
    print(refusal.value)
    assert str(tmp_path) in str(refusal.value)


def test_off_current_at_ff(tmp_path):
    # The same device with 10 mV across gives about 0.43 nA/um: the full supply adds the barrier lowering
    leakage = {kind: resistance.off_current(kind, "ff", tmp_path / kind) for kind in ("nmos", "pmos")}
    print({kind: f"{value * 1e9:.2f} nA/um" for kind, value in leakage.items()})
    assert 3e-9 < leakage["nmos"] < 20e-9
    assert 3e-9 < leakage["pmos"] < 40e-9
    assert resistance.off_current("nmos", "tt", tmp_path / "tt") < leakage["nmos"] / 10
