# Hara active inductor sizing

import math
from pathlib import Path

import pytest

from adiabatic import active_inductor
from adiabatic.active_inductor import (
    Device,
    approximate_inductance,
    approximate_series_resistance,
    exact_resistance,
    floating_tank_inductance,
    inductance,
    read_operating_point,
    require_inductive,
    series_capacitance,
    series_resistance,
    size_tank,
    tank_inductance,
)

CASES = Path(__file__).resolve().parent / "cases"
CLOCK = 10e6
OMEGA = 2 * math.pi * CLOCK


def near(expected, rel=1e-6):
    # Drop pytest's absolute tolerance of 1e-12, which would pass any capacitance
    return pytest.approx(expected, rel=rel, abs=0)


def test_grounded_tank_by_hand():
    # 1 / ((2 pi 1e7)^2 x 2.05e-12) = 123.6 uH
    found = tank_inductance(CLOCK, 2.05e-12)
    print(f"grounded 2.05 pF: {found * 1e6:.3f} uH")
    assert found == near(123.6e-6, rel=1e-3)


def test_floating_tank_by_hand():
    # 2.05 pF on each end is 1.025 pF in series, 247.1 uH. The design notes quote about 254 uH, which is
    # 2.8% high for 2.05 pF and is the figure of 1.00 pF in series (2.0 pF on each end, 253.3 uH).
    assert series_capacitance(2.05e-12, 2.05e-12) == near(1.025e-12, rel=1e-12)
    found = floating_tank_inductance(CLOCK, 2.05e-12, 2.05e-12)
    print(f"floating 2.05 pF each end: {found * 1e6:.3f} uH")
    assert found == near(247.1e-6, rel=1e-3)
    assert found != near(254e-6, rel=1e-2)
    assert floating_tank_inductance(CLOCK, 2e-12, 2e-12) == near(253.3e-6, rel=1e-3)


def test_unequal_ends_in_both_orders():
    # 1 pF and 3 pF in series are 0.75 pF, 337.7 uH
    forward = floating_tank_inductance(CLOCK, 1e-12, 3e-12)
    backward = floating_tank_inductance(CLOCK, 3e-12, 1e-12)
    print(f"1 pF / 3 pF: {forward * 1e6:.3f} uH, 3 pF / 1 pF: {backward * 1e6:.3f} uH")
    assert forward == near(backward, rel=1e-12)
    assert forward == near(337.7e-6, rel=1e-3)


@pytest.mark.parametrize("resistance, accepted", [(999.0, False), (1000.0, False), (1001.0, True)])
def test_gm_r_limit(resistance, accepted):
    gm = 1e-3
    if accepted:
        assert require_inductive(gm, resistance) == near(1.001)
        assert inductance(gm, 1e-13, resistance, OMEGA) > 0
        return
    for check in (
        lambda: require_inductive(gm, resistance),
        lambda: inductance(gm, 1e-13, resistance, OMEGA),
        lambda: series_resistance(gm, 1e-13, resistance, OMEGA),
        lambda: approximate_inductance(gm, 1e-13, resistance),
    ):
        with pytest.raises(ValueError, match="must exceed 1") as refusal:
            check()
    print(refusal.value)


@pytest.mark.parametrize("bad", [0.0, -1e-3, math.nan, math.inf, True, "1e-3"])
def test_bad_inputs_refused(bad):
    with pytest.raises(ValueError, match="finite positive") as refusal:
        require_inductive(bad, 1e6)
    print(refusal.value)
    with pytest.raises(ValueError, match="finite positive"):
        require_inductive(1e-3, bad)
    with pytest.raises(ValueError, match="finite positive"):
        inductance(1e-3, bad, 1e6, OMEGA)
    with pytest.raises(ValueError, match="finite positive"):
        tank_inductance(CLOCK, bad)
    with pytest.raises(ValueError, match="finite positive"):
        series_capacitance(2e-12, bad)


def test_full_forms_reduce_at_gm_r_1000():
    gm, cgs, resistance = 1e-3, 1e-13, 1e6

    # Check both forms at 1 MHz, where g_m R (w C_gs / g_m)^2 is 4e-4
    omega = 2 * math.pi * 1e6
    full_l = inductance(gm, cgs, resistance, omega)
    full_rs = series_resistance(gm, cgs, resistance, omega)
    print(f"1 MHz: L {full_l * 1e6:.4f} uH against {cgs * resistance / gm * 1e6:.4f} uH, R_s {full_rs:.3f} ohm")
    assert full_l == near(approximate_inductance(gm, cgs, resistance), rel=1.1e-3)
    assert full_l == near(100e-6 * 0.999, rel=1e-5)
    assert full_rs == near(approximate_series_resistance(gm), rel=1e-3)

    # Show R_s rising by g_m R (w C_gs / g_m)^2 = 3.9% at 10 MHz: 1000 x 1.0395 = 1039.4 ohm
    full_rs = series_resistance(gm, cgs, resistance, OMEGA)
    print(f"10 MHz: R_s {full_rs:.3f} ohm")
    assert full_rs == near(1039.4, rel=1e-4)
    assert inductance(gm, cgs, resistance, OMEGA) == near(100e-6, rel=1.1e-3)


def test_resistance_for_wanted_inductance():
    gm, cgs = 1e-3, 1e-13
    wanted = 123.56e-6
    resistance = exact_resistance(wanted, gm, cgs, OMEGA)
    assert inductance(gm, cgs, resistance, OMEGA) == near(wanted, rel=1e-12)
    assert resistance > active_inductor.approximate_resistance(wanted, gm, cgs)


def test_tank_sizing_by_hand():
    # g_m 1 mS, C_gs 100 fF, 2.05 pF at 10 MHz: L 123.56 uH, R ~ L g_m / C_gs = 1.2356 Mohm, and the exact
    # R = (1235.6 x (1 + 3.95e-5) + 1) kohm = 1.2367 Mohm. R_s = (1e-3 + 1.2367e6 x 3.948e-11) / 1.00004e-6
    # = 1048.8 ohm, w L = 7763.7 ohm, Q = 7.403.
    tank = size_tank(1e-3, 1e-13, 2.05e-12, CLOCK)
    print(tank)
    assert tank.inductance == near(123.56e-6, rel=1e-3)
    assert tank.approximate_resistance == near(1.2356e6, rel=1e-3)
    assert tank.resistance == near(1.2367e6, rel=1e-3)
    assert tank.series_resistance == near(1048.8, rel=1e-3)
    assert tank.quality == near(7.403, rel=1e-3)
    assert tank.gm_r == near(1236.7, rel=1e-3)


def test_operating_point_file():
    point = read_operating_point(CASES / "active_inductor_op.txt")
    print(point)
    assert point.gm == 1.0431e-3
    assert point.cgs == near(6.9596e-14 + 6.3146e-15, rel=1e-12)


@pytest.mark.parametrize(
    "old, new, phrase",
    [
        ("gm = 1.0431e-03", "gm = 1.0431e-03 S", "unparsed line"),
        ("gm = 1.0431e-03", "gm = 1.04x1e-03", "no number"),
        ("gm = 1.0431e-03", "gm = nan", "not finite"),
        ("gm = 1.0431e-03", "gm = -1.0431e-03", "not positive"),
        ("cgsol = 6.3146e-15", "cgsol = -6.3146e-15", "negative overlap"),
        ("ids = 1.7103e-04", "gm = 1.7103e-04", "printed twice"),
        ("ids = 1.7103e-04", "", "figures not printed: ids"),
        ("ids = 1.7103e-04", "vth = 0.22", "unexpected figure"),
        ("cgs = 6.9596e-14", "Error: no such vector cgs", "unparsed line"),
    ],
)
def test_garbled_operating_point_refused(tmp_path, old, new, phrase):
    text = (CASES / "active_inductor_op.txt").read_text()
    assert old in text
    path = tmp_path / "op.txt"
    path.write_text(text.replace(old, new))
    with pytest.raises(ValueError, match=phrase) as refusal:
        read_operating_point(path)
    print(refusal.value)


def test_cut_and_missing_operating_point_refused(tmp_path):
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    for path, phrase in (
        (CASES / "active_inductor_op_cut.txt", "figures not printed: ids"),
        (empty, "figures not printed"),
        (tmp_path / "absent.txt", "no operating-point file"),
    ):
        with pytest.raises(ValueError, match=phrase) as refusal:
            read_operating_point(path)
        print(refusal.value)


def test_device_limits():
    Device(0.15, 0.13, 0.6, 0.6)
    for arguments in ((0.14, 1.0, 0.6, 0.6), (10.0, 0.12, 0.6, 0.6), (10.0, 1.0, 1.6, 0.6), (10.0, 1.0, 0.6, 0.0)):
        with pytest.raises(ValueError) as refusal:
            Device(*arguments)
        print(refusal.value)


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(RuntimeError, match="PDK_ROOT is not set"):
        active_inductor.operating_point(Device(10.0, 1.0, 0.6, 0.6), "tt", tmp_path / "run")


def test_unknown_corner_refused(tmp_path):
    with pytest.raises(ValueError, match="unknown corner 'nokit'"):
        active_inductor.operating_point(Device(10.0, 1.0, 0.6, 0.6), "nokit", tmp_path / "run")


def test_operating_point_against_second_method(tmp_path, capsys):
    device = Device(10.0, 1.0, 0.6, 0.6, 0.6)
    point = active_inductor.operating_point(device, "tt", tmp_path / "op")
    gm, cgs = active_inductor.second_method(device, "tt", tmp_path / "check")
    print(f"operating point: g_m {point.gm * 1e3:.4f} mS, C_gs {point.cgs * 1e15:.3f} fF")
    print(f"second method:   g_m {gm * 1e3:.4f} mS, C_gs {cgs * 1e15:.3f} fF")
    assert gm == near(point.gm, rel=0.02)
    assert cgs == near(point.cgs, rel=0.02)

    # The model's cgs alone misses the overlap by about 8%
    assert cgs != near(point.cgs_intrinsic, rel=0.05)

    # Print both tanks from the command line
    assert active_inductor.main(["--vsb", "0.6", "--folder", str(tmp_path / "cli")]) == 0
    output = capsys.readouterr().out
    print(output)
    rows = {line.split()[0]: line.split() for line in output.splitlines() if line.startswith(("grounded", "floating"))}
    assert float(rows["grounded"][2]) == pytest.approx(123.56, abs=0.01)
    assert float(rows["floating"][2]) == pytest.approx(247.12, abs=0.01)
    assert rows["grounded"][-1] == rows["floating"][-1] == "yes"
