# Wiring check of the CMOS nets

import tomllib
from pathlib import Path

import pytest

from adiabatic import wiring
from adiabatic.ngspice_output import read_figures
from adiabatic.wiring import WiringError, cmos_nets, judge, main, net_wiring, schematic_files

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BASE = CASES / "wiring_base.spice"
FIGURES = ("wiring_worst_switching_ff", "wiring_worst_pulse_ff", "wiring_total_ff")
SUPPLIES = ("vdd", "vss")


def variant(folder, values=None, drop=(), extra=(), base=BASE):
    """A case with the named capacitors set to new values, the lines naming the dropped nets left out and extra lines added."""
    values = dict(values or {})
    lines = []
    for line in base.read_text().splitlines():
        words = line.split()
        if line.startswith(".ends"):
            lines += extra
        if not line.startswith(".") and any(word.split("__")[0].lower() in drop for word in words[1:]):
            continue
        if words and words[0] in values:
            words[3] = values.pop(words[0])
            line = " ".join(words)
        lines.append(line)
    assert not values, f"no capacitors {sorted(values)} in the case"
    path = folder / "variant.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def verdicts_of(path):
    found, _ = net_wiring(path)
    return {verdict.budget.figure: verdict for verdict in judge(found)}


def run(capsys, *arguments):
    status = main([str(argument) for argument in arguments])
    printed = capsys.readouterr()
    print(printed.out + printed.err)
    return status, printed.out, printed.err


# Base case
def test_base_case_meets_every_budget(capsys):
    status, out, err = run(capsys, BASE)
    assert status == 0 and err == ""
    figures = read_figures(out, FIGURES)
    # QR, the register's copy of Q, adds its 3 fF to the 103.4 fF of the 35 nets before it
    expected = {"wiring_worst_switching_ff": 6.5, "wiring_worst_pulse_ff": 2.5, "wiring_total_ff": 106.4}
    expected |= {"pair_worst_diff_ff": 0.0, "pair_worst_cross_ff": 0.0}
    assert figures == pytest.approx(expected, rel=1e-12)
    assert "MISSED" not in out
    assert out.count(", met") == 4


def test_nets_are_printed_largest_first(capsys):
    _, out, _ = run(capsys, BASE)
    lines = out.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith("wiring of the 36 CMOS nets"))
    end = next(index for index, line in enumerate(lines) if line.startswith("  total"))
    rows = [line.split() for line in lines[start + 1:end + 1]]
    names = [row[0] for row in rows]
    values = [float(row[1]) for row in rows[:-1]]
    assert names[:3] == ["CLKB", "R", "RB"]
    assert values == sorted(values, reverse=True)
    assert rows[-1] == ["total", "106.400"]
    assert len(rows) == 37


# Pieces and coupling
def test_pieces_of_a_net_are_merged():
    found, cell = net_wiring(BASE)
    assert cell == "cmos_control"
    assert found["CLK"] == ("CLK", pytest.approx(3.5, rel=1e-12))
    assert found["R"] == ("R", pytest.approx(5.0, rel=1e-12))
    assert not any("__" in outer for outer, _ in found.values())


def test_coupling_counts_on_both_nets(tmp_path):
    before, _ = net_wiring(BASE)
    after, _ = net_wiring(variant(tmp_path, {"Ccouple": "1.5f"}))
    for name in ("CLKB", "CLKD"):
        print(f"{name}: {before[name][1]:.3f} fF, then {after[name][1]:.3f} fF")
        assert after[name][1] - before[name][1] == pytest.approx(1.0, rel=1e-9)
    total = [sum(item[1] for item in found.values()) for found in (before, after)]
    assert total[1] - total[0] == pytest.approx(2.0, rel=1e-9)


def test_supplies_carry_no_cmos_wiring(tmp_path):
    before, _ = net_wiring(BASE)
    after, _ = net_wiring(variant(tmp_path, {"Csupply": "500f"}))
    assert "VDD" not in before and "VSS" not in before
    assert before == after


# Bounds; the total moves from the base's 106.4 fF with Cxinput_m, 3 fF there
@pytest.mark.parametrize(
    "values, figure, expected, met",
    [
        ({"Clate2": "3.001f"}, "wiring_worst_pulse_ff", 3.001, False),
        ({"Clate2": "2.999f"}, "wiring_worst_pulse_ff", 2.999, True),
        ({"Clate2": "3f"}, "wiring_worst_pulse_ff", 3.0, True),
        ({"Cclkb": "7.501f"}, "wiring_worst_switching_ff", 8.001, False),
        ({"Cclkb": "7.499f"}, "wiring_worst_switching_ff", 7.999, True),
        ({"Cr": "7.001f"}, "wiring_worst_switching_ff", 8.001, False),
        ({"Crb": "7.999f"}, "wiring_worst_switching_ff", 7.999, True),
        ({"Cxinput_m": "16.601f"}, "wiring_total_ff", 120.001, False),
        ({"Cxinput_m": "16.599f"}, "wiring_total_ff", 119.999, True),
    ],
)
def test_bound(tmp_path, capsys, values, figure, expected, met):
    path = variant(tmp_path, values)
    verdicts = verdicts_of(path)
    verdict = verdicts[figure]
    print(f"{values}: {figure} {verdict.value_ff:.6f} on {verdict.worst or 'all nets'}, met {verdict.met}")
    assert verdict.value_ff == pytest.approx(expected, abs=1e-9)
    assert verdict.met is met
    assert sum(not other.met for other in verdicts.values()) == (0 if met else 1)

    # Check that a miss still prints its figure and exits 0
    status, out, _ = run(capsys, path)
    assert status == 0
    assert read_figures(out, FIGURES)[figure] == pytest.approx(expected, abs=1e-6)
    line = next(line for line in out.splitlines() if line.startswith(f"budget {verdict.budget.about},"))
    assert ("MISSED" in line) is not met


def test_pulse_net_past_its_bound_is_listed(tmp_path):
    verdict = verdicts_of(variant(tmp_path, {"Cpulse": "3.2f", "Clate": "3.1f"}))["wiring_worst_pulse_ff"]
    assert verdict.worst == "PULSE"
    assert verdict.over == ("PULSE", "LATE")


# Worst of two nets in both orders; a net is (capacitor, net, larger value, smaller value, larger net's wiring)
@pytest.mark.parametrize(
    "figure, first, second",
    [
        ("wiring_worst_pulse_ff", ("Clate1", "LATE1", "2.8f", "2.6f", 2.8), ("Cr_start2", "R_START2", "2.8f", "2.6f", 2.8)),
        ("wiring_worst_switching_ff", ("Cclkb", "CLKB", "7.4f", "6f", 7.9), ("Crb", "RB", "7.4f", "6f", 7.4)),
    ],
)
@pytest.mark.parametrize("order", ["first larger", "second larger"])
def test_worst_of_two_nets(tmp_path, figure, first, second, order):
    larger, smaller = (first, second) if order == "first larger" else (second, first)
    verdict = verdicts_of(variant(tmp_path, {larger[0]: larger[2], smaller[0]: smaller[3]}))[figure]
    print(f"{figure}, {order}: {verdict.value_ff:.3f} fF on {verdict.worst}")
    assert verdict.worst == larger[1]
    assert verdict.value_ff == pytest.approx(larger[4], rel=1e-12)


# Refused inputs
@pytest.mark.parametrize(
    "case, phrase",
    [
        ("wiring_garbled_value", "wiring_garbled_value.spice:4: Cclkb has the garbled value '6.0e-1x5'"),
        ("wiring_unparsed_line", "wiring_unparsed_line.spice:4: unparsed line: L1"),
        ("wiring_nets_joined", "resistor R0 joins CLK and CLKB"),
        ("wiring_unknown_node", "node a_1200_340# belongs to no net"),
        ("wiring_hierarchy", "wiring_hierarchy.spice:5: a second .subckt"),
        ("no_such_netlist", "no such netlist"),
    ],
)
def test_refused_case(capsys, case, phrase):
    path = CASES / f"{case}.spice"

    # Check that the command exits non-zero and prints no figure
    status, out, err = run(capsys, path)
    assert status == 1
    assert out == ""
    assert phrase in err

    with pytest.raises(WiringError) as refusal:
        net_wiring(path)
    assert phrase in str(refusal.value)


@pytest.mark.parametrize("written", ["nan", "inf", "-2f", "1.5.2f", "2fF", "2e-15x"])
def test_garbled_values_are_refused(tmp_path, written):
    with pytest.raises(WiringError, match="Cclkb has the"):
        net_wiring(variant(tmp_path, {"Cclkb": written}))


@pytest.mark.parametrize(
    "text, phrase",
    [
        ("Cclk CLK VSS\n", "an R or C needs two nodes and a value"),
        ("Cclk CLK VSS 1f 2f\n", "an R or C needs two nodes and a value"),
        ("X0 clkb CLK VSS sg13_lv_nmos w=1u\n", "no kit device with 3 pins"),
        ("X0 clkb CLK VSS VSS w=1u sg13_lv_nmos\n", "unparsed device line"),
        ("X0 clkb CLK VSS VSS cmos_inv\n", "no kit device with 4 pins: cmos_inv"),
        (".include models.lib\n", "unparsed line"),
    ],
)
def test_unparsed_lines_are_refused(tmp_path, text, phrase):
    path = tmp_path / "case.spice"
    path.write_text(f"* case\n.subckt cmos_control D CLK Q QB R RB VDD VSS\n{text}.ends cmos_control\n")
    with pytest.raises(WiringError, match=phrase):
        net_wiring(path)


@pytest.mark.parametrize(
    "text, phrase",
    [
        ("", "no .subckt"),
        ("Cclk CLK VSS 1f\n", "line outside the .subckt"),
        (".subckt cmos_control D CLK Q QB R RB VDD VSS\nCclk CLK VSS 1f\n", "has no .ends"),
        (".subckt cmos_control D CLK Q QB R RB VDD VSS\n.ends\nCclk CLK VSS 1f\n", "line outside the .subckt"),
        ("+ l=1u\n", "continuation line"),
    ],
)
def test_broken_structure_is_refused(tmp_path, text, phrase):
    path = tmp_path / "case.spice"
    path.write_text(f"* case\n{text}")
    with pytest.raises(WiringError, match=phrase):
        net_wiring(path)


@pytest.mark.parametrize("net", ["pulse", "late2", "clkd", "xpulse_mid", "rq", "qs", "qr", "rs"])
def test_absent_net_is_refused(tmp_path, capsys, net):
    path = variant(tmp_path, drop={net})
    with pytest.raises(WiringError, match=f"CMOS nets absent: {net.upper()}$"):
        net_wiring(path)
    status, out, _ = run(capsys, path)
    assert status == 1 and out == ""


def test_budgeted_net_missing_from_the_figures_is_refused():
    found, _ = net_wiring(BASE)
    del found["RB_START2"]
    with pytest.raises(WiringError, match="absent: RB_START2"):
        judge(found)


def test_wrong_cell_is_refused():
    with pytest.raises(WiringError, match="holds cmos_control, not adiabatic_driver"):
        net_wiring(BASE, cell="adiabatic_driver")


def test_cell_outside_the_configuration_is_refused(tmp_path):
    with pytest.raises(WiringError, match="no cell nokit_cell"):
        schematic_files("nokit_cell")
    with pytest.raises(WiringError, match="unreadable"):
        schematic_files("cmos_control", tmp_path / "missing.toml")


# CMOS nets of each cell from its schematic
def test_cmos_nets_of_the_driver_carry_the_instance_prefix():
    _, control = cmos_nets("cmos_control", schematic_files("cmos_control"))
    _, driver = cmos_nets("adiabatic_driver", schematic_files("adiabatic_driver"))
    _, bit = cmos_nets("driver_bit", schematic_files("driver_bit"))
    print(f"{len(control)} CMOS nets; in adiabatic_driver CLKB is {driver['CLKB']}, in driver_bit {bit['CLKB']}")
    assert len(control) == len(driver) == len(bit) == 36
    assert all(inner == outer for inner, outer in control.items())
    assert driver["CLKB"] == "XCMOS_CLKB" and driver["XINPUT_M"] == "XCMOS_XINPUT_M"

    # Check the slave nodes, which are ports of the flip-flops, and the register's copy of Q
    assert {"QS", "RS", "QR"} <= set(control)
    assert not {"XINPUT_S", "XREGISTER_S"} & set(control)
    assert [driver[name] for name in ("QS", "RS", "QR")] == ["XCMOS_QS", "XCMOS_RS", "XCMOS_QR"]
    assert [driver[name] for name in ("D", "CLK", "Q", "QB", "R", "RB")] == ["D", "CLK", "Q", "QB", "R", "RB"]
    assert bit["R"] == "XDRIVER_R" and bit["CLK"] == "CLK" and bit["PULSE"] == "XDRIVER_XCMOS_PULSE"
    assert not {"VDD", "VSS"} & set(control)


def test_budgets_name_nets_of_cmos_control():
    _, control = cmos_nets("cmos_control", schematic_files("cmos_control"))
    for budget in wiring.BUDGETS:
        assert set(budget.nets or ()) <= set(control), budget.figure
    switching = next(budget for budget in wiring.BUDGETS if budget.figure == "wiring_worst_switching_ff")
    assert len(switching.nets) == 15


def test_cell_without_the_cmos_part_is_refused():
    with pytest.raises(WiringError, match="0 instances of cmos_control"):
        cmos_nets("stage1", schematic_files("stage1"))


# Hand values on the base case, written like an extracted netlist
def plain_sums(path):
    """Capacitors of the file by a plain reading: all, each weighted by its distinct nets off the supplies, CLKB's, and each counted once."""
    everything, counted, clkb, once = 0.0, 0.0, 0.0, 0.0
    for line in path.read_text().splitlines():
        if not line.startswith("C"):
            continue
        _, first, second, farad = line.split()
        farad = float(farad[:-1]) if farad.endswith("f") else float(farad) * 1e15
        ends = [node.split("__")[0].lower() for node in (first, second)]
        everything += farad
        counted += farad * sum(end not in SUPPLIES for end in set(ends))
        once += farad * any(end not in SUPPLIES for end in ends)
        if "clkb" in ends:
            clkb += farad
    return everything, counted, clkb, once


def coupled_case(folder):
    """The base case with strong coupling between CMOS nets, as an extraction of a dense row shows."""
    lines = BASE.read_text().splitlines()
    end = lines.index(".ends cmos_control")
    extra = ["Ck1 clkb xinput_m 5f", "Ck2 Q qs 6f", "Ck3 clkd__2 xregister_m 4f", "Ck4 CLK__1 clkb 3f"]
    path = folder / "coupled.spice"
    path.write_text("\n".join(lines[:end] + extra + lines[end:]) + "\n")
    return path


def test_total_matches_a_plain_sum_of_the_base_case(capsys, tmp_path):
    case = coupled_case(tmp_path)
    everything, counted, clkb, once = plain_sums(case)
    status, out, _ = run(capsys, case)
    assert status == 0
    total = read_figures(out, FIGURES)["wiring_total_ff"]
    found, _ = net_wiring(case)
    print(f"all capacitors {everything:.3f} fF, counted on each CMOS end {counted:.3f} fF, module {total:.3f} fF")

    # Check the module against the plain sums; counting coupling once would give far less than counted
    assert total == pytest.approx(counted, rel=1e-8)
    assert sum(item[1] for item in found.values()) == pytest.approx(counted, rel=1e-9)
    assert found["CLKB"][1] == pytest.approx(clkb, rel=1e-9)
    assert counted - once > 0.1 * counted


# Sign-off rows
PAIR_FIGURES = ("pair_worst_diff_ff", "pair_worst_cross_ff")
WIRING_BENCHES = (("cmos_wiring", "cmos_control"), ("driver_wiring", "adiabatic_driver"))


def check_rows(settings):
    """Check the wiring benches and the rows that read them against the figures and budgets of the command."""
    benches = {bench["name"]: bench for bench in settings["bench"]}
    limits = {budget.figure: budget.limit_ff for budget in wiring.BUDGETS + (wiring.PAIR_BUDGET,)}
    for name, cell in WIRING_BENCHES:
        assert benches[name]["cell"] == cell
        assert f"-m adiabatic.wiring $SIGNOFF_NETLIST --cell {cell}" in benches[name]["command"]

        # Check that each CMOS figure has one row and that no row reads a figure the command never prints
        rows = [row for row in settings["spec"] if row["figure"].split(".")[0] == name]
        figures = [row["figure"].split(".")[1] for row in rows]
        print(f"{name}: rows read {sorted(figures)}")
        assert len(set(figures)) == len(figures)
        assert sorted(set(figures) & set(FIGURES)) == sorted(FIGURES)
        assert set(figures) <= set(FIGURES + PAIR_FIGURES)

        # Check each row against its budget; the cross figure has none, so a row on it can only be printed
        for row in rows:
            figure = row["figure"].split(".")[1]
            assert row.get("cell", cell) == cell, row["name"]
            if figure == wiring.CROSS_FIGURE:
                assert row.get("stretch") is True, row["name"]
            else:
                assert row["max"] == limits[figure], row["name"]


def driver_settings():
    return tomllib.loads((ROOT / "signoff" / "driver.toml").read_text())


def with_pair_rows(settings, diff=None, cross=None):
    """The settings with a row on each pair figure under both wiring benches; None leaves a key out."""
    rows = [row for row in settings["spec"] if row["figure"].split(".")[-1] not in PAIR_FIGURES]
    for name, cell in WIRING_BENCHES:
        rows.append({"name": f"{name}_pairs", "figure": f"{name}.pair_worst_diff_ff", "cell": cell, **(diff or {})})
        rows.append({"name": f"{name}_cross", "figure": f"{name}.pair_worst_cross_ff", "cell": cell, **(cross or {})})
    return settings | {"spec": rows}


PAIR_BENCHES = (("stage1_wiring", "stage1"), ("stage2_wiring", "stage2"), ("stage3_wiring", "stage3"), ("bit_wiring", "driver_bit"))


def test_each_stage_and_the_bit_have_a_pair_row():
    settings = driver_settings()
    benches = {bench["name"]: bench for bench in settings["bench"]}
    for name, cell in PAIR_BENCHES:
        assert benches[name]["cell"] == cell
        assert f"-m adiabatic.wiring $SIGNOFF_NETLIST --cell {cell}" in benches[name]["command"]
        rows = [row for row in settings["spec"] if row["figure"] == f"{name}.pair_worst_diff_ff"]
        print(f"{name}: {[row['name'] for row in rows]}")
        assert len(rows) == 1 and rows[0]["max"] == wiring.PAIR_BUDGET.limit_ff and rows[0]["cell"] == cell
        assert not rows[0].get("stretch", False)


def test_rows_read_the_figures_that_the_command_prints():
    assert (wiring.PAIR_BUDGET.figure, wiring.CROSS_FIGURE) == PAIR_FIGURES
    check_rows(driver_settings())
    check_rows(with_pair_rows(driver_settings(), {"max": 0.5}, {"max": 0.3, "stretch": True}))


@pytest.mark.parametrize(
    "diff, cross",
    [
        ({"max": 0.501}, {"stretch": True}),
        ({"max": 0.499}, {"stretch": True}),
        ({"max": 0.5}, {"max": 0.3}),
        ({"max": 0.5, "cell": "stage1"}, {"stretch": True}),
        ({}, {"stretch": True}),
    ],
    ids=["diff bound eased", "diff bound tightened", "cross row gating", "wrong cell", "diff without a bound"],
)
def test_rows_on_the_pair_figures_are_refused(diff, cross):
    with pytest.raises((AssertionError, KeyError)):
        check_rows(with_pair_rows(driver_settings(), diff, cross))


def test_row_on_an_unprinted_figure_is_refused():
    settings = driver_settings()
    settings["spec"] = settings["spec"] + [{"name": "nokit_row", "figure": "cmos_wiring.pair_total_ff", "max": 1}]
    with pytest.raises(AssertionError):
        check_rows(settings)
