# Sizing of the three stages

import csv
from dataclasses import replace
from pathlib import Path

import pytest

from adiabatic import resistance, sizing, spice_reader, stage_layout, symmetry
from adiabatic.build import build

ROOT = Path(__file__).resolve().parents[1]


def golden():
    stages = {}
    for index in (1, 2, 3):
        netlist = spice_reader.read(ROOT / "cells" / f"stage{index}.spice")[f"stage{index}"]
        sizes = {}
        for device in netlist.devices:
            role = {value: key for key, value in sizing.ROLES.items()}[device.name[:3].upper()]
            width, _, fingers = stage_layout.sizes_of(netlist, device)
            sizes[role] = sizing.Device(round(width, 6), fingers)
        stages[index] = sizing.Stage(**sizes)
    return stages


@pytest.fixture(scope="module")
def level_model():
    return sizing.load_level_model()


@pytest.fixture(scope="module")
def tt(tmp_path_factory):
    """The tt corner from fresh sweeps of the kit devices."""
    folder = tmp_path_factory.mktemp("tables")
    for kind, body in (("nmos", "vss"), ("pmos", "vdd")):
        resistance.sweep(kind, "tt", folder / "runs" / kind, body=body).write(folder / f"tt_{kind}_{body}.txt")
    capacitance = {kind: resistance.gate_capacitance(kind, "tt", folder / "runs" / f"{kind}_gate") for kind in ("nmos", "pmos")}
    (folder / "tt_gate.txt").write_text("gate_capacitance corner=tt unit=F_per_um\n" + "".join(f"{kind} {value!r}\n" for kind, value in capacitance.items()))
    leakage = {kind: resistance.off_current(kind, "tt", folder / "runs" / f"{kind}_off") for kind in ("nmos", "pmos")}
    (folder / "tt_off.txt").write_text("off_current corner=tt unit=A_per_um\n" + "".join(f"{kind} {value!r}\n" for kind, value in leakage.items()))
    return sizing.load_corner(folder, "tt", 1.2)


# Bounds


def test_golden_sizes_meet_every_bound(level_model):
    stages = golden()
    bounds = sizing.Bounds(20000, sizing.CLAMP_BOUND_UM, 45, 0.95)
    print(stages)
    assert sizing.faults(stages, level_model, bounds) == []
    assert stages[3].clamp.width_um <= sizing.CLAMP_BOUND_UM


@pytest.mark.parametrize("past", [False, True])
def test_area_bound(level_model, past):
    stages = golden()
    area = sizing.driver_area_um2(stages)
    bounds = sizing.Bounds(area - 0.5 if past else area + 0.5, 24, 45, 0.95)
    found = sizing.faults(stages, level_model, bounds)
    print(f"area {area:.1f} um2 against {bounds.area_um2:.1f}: {found}")
    assert [fault.startswith("area") for fault in found] == ([True] if past else [])


@pytest.mark.parametrize("past", [False, True])
def test_clamp_bound(level_model, past):
    stages = golden()
    clamp = stages[3].clamp.width_um
    bounds = sizing.Bounds(20000, clamp - 0.01 if past else clamp, 45, 0.95)
    found = sizing.faults(stages, level_model, bounds)
    print(f"clamp {clamp} um against {bounds.clamp_um}: {found}")
    assert [fault.startswith("clamp") for fault in found] == ([True] if past else [])


@pytest.mark.parametrize("past", [False, True])
def test_logic0_bound(level_model, past):
    stages = golden()
    level = level_model.level(stages[3], "ff", "zero_mv_1mhz")
    bounds = sizing.Bounds(20000, 24, level - 0.01 if past else level + 0.01, 0.95)
    found = sizing.faults(stages, level_model, bounds)
    print(f"level {level:.2f} mV against {bounds.logic0_mv:.2f}: {found}")
    assert any(fault.startswith("zero_mv_1mhz") for fault in found) == past


def test_level_model_reproduces_its_sweeps(level_model):
    base = level_model.base
    wider = replace(base, clamp=sizing.device("clamp", 16))
    print(level_model.level(base), level_model.level(wider))
    assert level_model.level(base) == pytest.approx(40.8874, abs=1e-3)
    assert level_model.level(wider) == pytest.approx(44.0452, abs=1e-3)


def test_level_model_refuses_a_width_outside_its_sweep(level_model):
    with pytest.raises(ValueError, match="outside the sweep"):
        level_model.level(replace(level_model.base, clamp=sizing.device("clamp", 26)))


# Worst and least


class Named:
    def __init__(self, name):
        self.name = name


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_ratio_takes_the_largest(monkeypatch, order):
    ratios = {"slow": 0.12, "fast": 0.05}
    monkeypatch.setattr(sizing, "energy_ratio", lambda stages, corner: ratios[corner.name])
    print(order, sizing.worst_ratio(None, [Named(name) for name in order]))
    assert sizing.worst_ratio(None, [Named(name) for name in order]) == (0.12, "slow")


@pytest.mark.parametrize("reverse", [False, True])
def test_choose_takes_the_least(monkeypatch, level_model, reverse):
    widths = {"small": ([1], [1], [1]), "last": ([1], [8, 12] if not reverse else [12, 8], [12])}
    monkeypatch.setattr(sizing, "faults", lambda stages, model, bounds: [])
    monkeypatch.setattr(sizing, "peak_faults", lambda stages, corners, least: [])
    monkeypatch.setattr(sizing, "worst_ratio", lambda stages, corners: (1 / stages[3].discharge.width_um, "tt"))
    (ratio, corner, stages), tried = sizing.choose([], level_model, sizing.Bounds(20000, 24, 45, 0.95), widths)
    print(tried, ratio, stages[3])
    assert tried == 2 and stages[3].discharge.width_um == 12


def test_choose_refuses_when_nothing_fits(monkeypatch, level_model):
    widths = {"small": ([1], [1], [1]), "last": ([1], [8], [12])}
    bounds = sizing.Bounds(1.0, 24, 45, 0.95)
    with pytest.raises(ValueError, match="none of 1 sizings meets the bounds"):
        sizing.choose([], level_model, bounds, widths)


# Inputs


def write_sweep(path, rows, header="pair,width_um,corner,figure,value"):
    path.write_text("# Generated for a test\n" + header + "\n" + "".join(row + "\n" for row in rows))
    return path


@pytest.mark.parametrize(
    "rows, header, phrase",
    [
        (["clamp,8,ff,zero_mv,9.0", "clamp,twelve,ff,zero_mv,11.3"], None, "garbled row 3"),
        (["clamp,8,ff,zero_mv"], None, "garbled row 2"),
        ([], None, "holds no sweep rows"),
        (["clamp,8,ff,9.0"], "pair,width_um,corner,value", "are not those of a width sweep"),
    ],
)
def test_garbled_sweep_is_refused(tmp_path, rows, header, phrase):
    path = write_sweep(tmp_path / "sweep.csv", rows, header or "pair,width_um,corner,figure,value")
    with pytest.raises(ValueError) as refusal:
        sizing.read_sweep(path)
    print(refusal.value)
    assert phrase in str(refusal.value)


def test_missing_sweep_is_refused(tmp_path):
    with pytest.raises(OSError):
        sizing.read_sweep(tmp_path / "clamp.csv")
    with pytest.raises(OSError):
        sizing.load_level_model(tmp_path)


@pytest.mark.parametrize(
    "text, phrase",
    [
        ("nmos 1.6e-15\npmos 1.4e-15\n", "no gate_capacitance header"),
        ("gate_capacitance corner=tt\nnmos 1.6e-15\n", "gate capacitance of ['nmos'] only"),
        ("gate_capacitance corner=tt\npmos 1.4e-15\n", "gate capacitance of ['pmos'] only"),
        ("gate_capacitance corner=tt\nnmos 1.6e-15 extra\npmos 1.4e-15\n", ":2: garbled line"),
        ("gate_capacitance corner=tt\nnmos 1.6e-9\npmos 1.4e-15\n", "is no gate capacitance per um"),
        ("gate_capacitance corner=tt\nnmos 0\npmos 1.4e-15\n", "is no gate capacitance per um"),
        ("", "no gate_capacitance header"),
    ],
)
def test_garbled_gate_capacitance_is_refused(tmp_path, text, phrase):
    path = tmp_path / "tt_gate.txt"
    path.write_text(text)
    with pytest.raises(ValueError) as refusal:
        sizing.read_gate_capacitance(path)
    print(refusal.value)
    assert phrase in str(refusal.value)


@pytest.mark.parametrize(
    "text, phrase",
    [
        ("off_current corner=ff\nnmos 7.1e-9\n", "off current of ['nmos'] only"),
        ("gate_capacitance corner=ff\nnmos 7.1e-9\npmos 1.5e-8\n", "no off_current header"),
        ("off_current corner=ff\nnmos 7.1e-9\npmos -1e-9\n", "is no off current per um"),
        ("off_current corner=ff\nnmos seven\npmos 1.5e-8\n", "could not convert"),
    ],
)
def test_garbled_off_current_is_refused(tmp_path, text, phrase):
    path = tmp_path / "ff_off.txt"
    path.write_text(text)
    with pytest.raises(ValueError) as refusal:
        sizing.read_off_current(path)
    print(refusal.value)
    assert phrase in str(refusal.value)


def test_leakage_sums_the_three_devices():
    stage = sizing.Stage(sizing.device("charge", 1), sizing.device("discharge", 8), sizing.device("clamp", 12))
    corner = sizing.Corner("ff", 1.32, None, None, 0, 0, 7e-9, 15e-9)
    current = sizing.leakage_current(stage, corner)
    print(f"{current * 1e9:.1f} nA")
    assert current == pytest.approx(9 * 7e-9 + 12 * 15e-9)


# Model against the transients of the stage-3 bench


def test_model_follows_the_stage3_sweeps_at_tt(tt):
    """The stage-3 loss of the model against each schematic transient of the width sweeps at tt."""
    base = {"charge": 1, "discharge": 8, "clamp": 12}
    compared = 0
    for role in ("charge", "discharge", "clamp"):
        for (width, corner, figure), bench in sorted(sizing.read_sweep(ROOT / "doc" / "sizing" / f"{role}.csv").items()):
            if (corner, figure) != ("tt", "ratio"):
                continue
            sizes = {**base, role: width}
            stage = sizing.Stage(*(sizing.device(name, sizes[name]) for name in ("charge", "discharge", "clamp")))
            capacitance = sizing.LOAD_CAPACITANCE + stage.clamp.width_um * tt.gate_pmos
            loss, swing = sizing.energy.lagging_rail(sizing.rail_resistance(3, stage, tt), capacitance, tt.vdd, sizing.FREQUENCY, steps=2000, periods=2)
            model = loss / (sizing.LOAD_CAPACITANCE * tt.vdd**2)
            print(f"{role} {width:g} um: bench {bench:.4f}, model {model:.4f} ({100 * (model / bench - 1):+.1f}%), swing {swing:.4f}")
            assert model == pytest.approx(bench, rel=0.10)
            compared += 1
    assert compared == 13


def test_model_ranks_the_widths_as_the_bench(tt):
    narrow = sizing.Stage(sizing.device("charge", 1), sizing.device("discharge", 4), sizing.device("clamp", 12))
    wide = replace(narrow, discharge=sizing.device("discharge", 24))
    losses = []
    for stage in (narrow, wide):
        loss, _ = sizing.energy.lagging_rail(sizing.rail_resistance(3, stage, tt), 2e-12, tt.vdd, 1e7, steps=2000, periods=2)
        losses.append(loss)
    print(losses)
    assert losses[0] > 1.5 * losses[1]


# Written schematics and area


def test_written_schematics_read_back():
    stages = golden()
    for index, stage in stages.items():
        text = sizing.schematic_text(index, stage, "a test")
        path = ROOT / "cells" / f"stage{index}.spice"
        print(path.name, "generated" if "Generated by python -m adiabatic.sizing" in path.read_text() else "not generated")
        assert "Generated by python -m adiabatic.sizing" in path.read_text()
        assert text.splitlines()[2:] == path.read_text().splitlines()[2:]


def test_schematic_text_is_symmetric(tmp_path):
    stage = sizing.Stage(sizing.device("charge", 2), sizing.device("discharge", 6), sizing.device("clamp", 10), sizing.device("holder", 1))
    path = tmp_path / "stage2.spice"
    path.write_text(sizing.schematic_text(2, stage, "a test"))
    netlist = spice_reader.read(path)["stage2"]
    assert symmetry.mirror_faults(netlist) == []
    widths = {device.name: device.params["w"] for device in netlist.devices}
    print(widths)
    assert widths == {"XNC_T": "2u", "XNC_F": "2u", "XND_T": "6u", "XND_F": "6u", "XPC_T": "10u", "XPC_F": "10u", "XNH_T": "1u", "XNH_F": "1u"}


def test_area_estimate_against_the_drawn_stages(tmp_path):
    build(tmp_path)
    stages = golden()
    for index in (1, 2, 3):
        import gdstk

        library = gdstk.read_gds(str(tmp_path / "gds" / f"stage{index}.gds"))
        top = next(cell for cell in library.top_level() if cell.name == f"stage{index}")
        (x0, y0), (x1, y1) = top.bounding_box()
        drawn = (x1 - x0) * (y1 - y0)
        estimate = sizing.stage_area_um2(stages[index])
        print(f"stage {index}: drawn {drawn:.1f} um2, estimate {estimate:.1f} um2")
        assert estimate == pytest.approx(drawn, rel=0.15)
