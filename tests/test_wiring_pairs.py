# Wiring check of the rail pairs

from pathlib import Path

import pytest

from adiabatic.ngspice_output import read_figures
from adiabatic.wiring import WiringError, judge_pairs, main, rail_pairs, read_wiring, schematic_files
from test_wiring import variant as wiring_variant

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CASE = CASES / "wiring_pairs.spice"
BASE = CASES / "wiring_base.spice"
FIGURES = ("pair_worst_diff_ff", "pair_worst_cross_ff")
CMOS_FIGURES = ("wiring_worst_switching_ff", "wiring_worst_pulse_ff", "wiring_total_ff")


def variant(folder, values=None, drop=(), extra=(), base=CASE):
    """The pair case, or another, with new capacitor values, dropped nets and extra lines."""
    return wiring_variant(folder, values, drop, extra, base)


def run(capsys, *arguments):
    # Drop the echo of an earlier run, so that its figures are not read twice
    capsys.readouterr()
    status = main([str(argument) for argument in arguments])
    printed = capsys.readouterr()
    print(printed.out + printed.err)
    return status, printed.out, printed.err


def section(out, title):
    """The indented rows below the first line that starts with title, split into words."""
    lines = out.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(title))
    rows = []
    for line in lines[start + 1:]:
        if not line.startswith("  "):
            break
        rows.append(line.split())
    return rows


def budget_line(out):
    return next(line for line in out.splitlines() if line.startswith("budget each pair of rails"))


# Hand values on the case
def test_case_prints_the_pairs_by_hand(capsys):
    status, out, err = run(capsys, CASE, "--cell", "stage1")
    assert status == 0 and err == ""
    assert read_figures(out, FIGURES) == pytest.approx({"pair_worst_diff_ff": 0.45, "pair_worst_cross_ff": 0.4}, rel=1e-12)

    # Check each pair's row, first rail minus second
    rows = section(out, "wiring of the 3 rail pairs of stage1")
    assert rows == [
        ["pair", "first", "second", "difference"],
        ["OT/OF", "4.200", "3.750", "+0.450"],
        ["CT/CF", "2.000", "1.600", "+0.400"],
        ["DT/DF", "1.200", "1.150", "+0.050"],
    ]
    assert budget_line(out) == "budget each pair of rails, at most 0.5 fF: 0.450 fF on OT/OF, met"
    assert "pair_worst_cross_ff has no budget in the specification" in out

    # Check that a stage prints no CMOS figures
    assert not any(figure in out for figure in CMOS_FIGURES)


def test_pairs_read_like_a_plain_sum():
    wiring = read_wiring(CASE)
    for rail, expected in {"OT": 4.2, "OF": 3.75, "CT": 2.0, "CF": 1.6, "DT": 1.2, "DF": 1.15}.items():
        print(f"{rail}: {wiring.total[rail]:.6f} fF, {expected} by hand")
        assert wiring.total[rail] == pytest.approx(expected, rel=1e-12)
    assert wiring.coupling("OT", "CT") == wiring.coupling("CT", "OT") == pytest.approx(0.4, rel=1e-12)
    assert wiring.coupling("CT", "CT") == pytest.approx(0.1, rel=1e-12)
    assert wiring.coupling("CT", "DF") == 0.0


# Every difference C(rail, X) - C(rail, XB) of the case by hand
CROSSES = {
    ("OT", "CT/CF"): 0.4 - 0.1,
    ("OT", "DT/DF"): 0.2 - 0.0,
    ("OF", "CT/CF"): 0.0 - 0.3,
    ("OF", "DT/DF"): 0.0 - 0.15,
    ("CT", "OT/OF"): 0.4 - 0.0,
    ("CT", "DT/DF"): 0.0,
    ("CF", "OT/OF"): 0.1 - 0.3,
    ("CF", "DT/DF"): 0.0,
    ("DT", "OT/OF"): 0.2 - 0.0,
    ("DT", "CT/CF"): 0.0,
    ("DF", "OT/OF"): 0.0 - 0.15,
    ("DF", "CT/CF"): 0.0,
}


def test_cross_figure_by_hand(capsys):
    status, out, _ = run(capsys, CASE)
    assert status == 0
    rows = section(out, "coupling of a rail to the first and second rail of another pair")
    assert "largest 5 of 12 differences" in out
    assert len(rows) == 5

    # Check the printed rows against the hand table, largest first
    sizes = []
    for rail, word, other, first, second, difference in rows:
        assert word == "to"
        assert float(difference) == pytest.approx(CROSSES[rail, other], abs=5e-4)
        assert float(first) - float(second) == pytest.approx(float(difference), abs=2e-3)
        sizes.append(abs(float(difference)))
    assert sizes == sorted(sizes, reverse=True)
    assert rows[0][:3] == ["CT", "to", "OT/OF"]
    worst = max(abs(value) for value in CROSSES.values())
    assert read_figures(out, FIGURES)["pair_worst_cross_ff"] == pytest.approx(worst, rel=1e-12)


# Worst cross in both orders and of either sign; a case is (extra lines, changed capacitors, worst row, figure)
@pytest.mark.parametrize(
    "extra, values, worst, expected",
    [
        ((), {}, ["CT", "to", "OT/OF", "0.400", "0.000", "+0.400"], 0.4),
        (("Cct_of CT OF 0.2f",), {}, ["OT", "to", "CT/CF", "0.400", "0.100", "+0.300"], 0.3),
        ((), {"Cof_cf": "0.6f"}, ["OF", "to", "CT/CF", "0.000", "0.600", "-0.600"], 0.6),
    ],
    ids=["CT to OT/OF larger", "OT to CT/CF larger", "second rail heavier"],
)
def test_worst_cross(tmp_path, capsys, extra, values, worst, expected):
    status, out, _ = run(capsys, variant(tmp_path, values, extra=extra))
    assert status == 0
    assert section(out, "coupling of a rail to the first and second rail")[0] == worst
    assert read_figures(out, FIGURES)["pair_worst_cross_ff"] == pytest.approx(expected, rel=1e-12)


# Bound of 0.5 fF, OT minus OF at 4.2 fF less the rest of OF's 1.85 fF
@pytest.mark.parametrize(
    "written, difference, met",
    [
        ("1.85f", 0.5, True),
        ("1.849f", 0.501, False),
        ("1.851f", 0.499, True),
        ("2.85f", -0.5, True),
        ("2.851f", -0.501, False),
        ("2.849f", -0.499, True),
    ],
)
def test_bound(tmp_path, capsys, written, difference, met):
    path = variant(tmp_path, {"Cof_vss": written})
    status, out, _ = run(capsys, path)

    # Check that a miss still prints its figure and exits 0
    assert status == 0
    figures = read_figures(out, FIGURES)
    print(f"Cof_vss {written}: OT/OF {difference:+.3f} fF, pair_worst_diff_ff {figures['pair_worst_diff_ff']}")
    assert figures["pair_worst_diff_ff"] == pytest.approx(abs(difference), rel=1e-12)
    assert section(out, "wiring of the 3 rail pairs")[1] == ["OT/OF", "4.200", f"{4.2 - difference:.3f}", f"{difference:+.3f}"]
    line = budget_line(out)
    assert f": {abs(difference):.3f} fF on OT/OF" in line
    assert line.endswith(", met") is met
    assert line.endswith(", 1 pair over, MISSED") is not met


# Worst of two pairs in both orders, each with either rail heavier
@pytest.mark.parametrize(
    "values, worst, size",
    [
        ({}, "OT/OF", 0.45),
        ({"Cof_vss": "2.8f"}, "OT/OF", 0.45),
        ({"Ccf_vss": "0.9f"}, "CT/CF", 0.7),
        ({"Ccf_vss": "2.3f"}, "CT/CF", 0.7),
    ],
    ids=["OT heavier", "OF heavier", "CT heavier", "CF heavier"],
)
def test_worst_pair(tmp_path, capsys, values, worst, size):
    status, out, _ = run(capsys, variant(tmp_path, values))
    assert status == 0
    line = budget_line(out)
    print(line)
    verdict = "1 pair over, MISSED" if size > 0.5 else "met"
    assert line.endswith(f": {size:.3f} fF on {worst}, {verdict}")
    assert read_figures(out, FIGURES)["pair_worst_diff_ff"] == pytest.approx(size, rel=1e-12)


def test_pairs_over_are_counted(tmp_path, capsys):
    _, out, _ = run(capsys, variant(tmp_path, {"Cof_vss": "1.6f", "Ccf_vss": "2.3f"}))
    assert budget_line(out) == "budget each pair of rails, at most 0.5 fF: 0.750 fF on OT/OF, 2 pairs over, MISSED"


# Pairs of cmos_control next to its CMOS figures
@pytest.mark.parametrize("written, expected, met", [("2.5f", 0.0, True), ("3.001f", 0.501, False), ("2.001f", 0.499, True)])
def test_cmos_control_pairs(tmp_path, capsys, written, expected, met):
    status, out, _ = run(capsys, variant(tmp_path, {"Cq": written}, base=BASE))
    assert status == 0
    figures = read_figures(out, FIGURES + CMOS_FIGURES)
    assert figures["pair_worst_diff_ff"] == pytest.approx(expected, abs=1e-12)
    assert [row[0] for row in section(out, "wiring of the 2 rail pairs of cmos_control")] == ["pair", "Q/QB", "R/RB"]
    assert budget_line(out).endswith(", met") is met
    if not met:
        assert "on Q/QB" in budget_line(out)


# Refused inputs
@pytest.mark.parametrize("net", ["of", "ct", "df"])
def test_missing_rail_is_refused(tmp_path, capsys, net):
    path = variant(tmp_path, drop={net})

    # Check that the command exits non-zero and prints no figure
    status, out, err = run(capsys, path)
    assert status == 1
    assert out == ""
    assert f"rails absent: {net.upper()}" in err


def test_missing_rail_of_cmos_control_is_refused(tmp_path, capsys):
    status, out, err = run(capsys, variant(tmp_path, drop={"qb"}, base=BASE))
    assert status == 1 and out == ""
    assert "absent: QB" in err


@pytest.mark.parametrize("written", ["1.9fF", "1,9f", "nan", "-1.9f", "f"])
def test_garbled_value_is_refused(tmp_path, capsys, written):
    status, out, err = run(capsys, variant(tmp_path, {"Cof_vss": written}))
    assert status == 1
    assert out == ""
    assert "Cof_vss has the" in err


def test_cell_with_nothing_to_check_is_refused(tmp_path, capsys):
    path = tmp_path / "bank.spice"
    path.write_text("* bank\n.subckt load_bank RAIL VSS\nC0 RAIL VSS 1f\n.ends load_bank\n")
    status, out, err = run(capsys, path)
    assert status == 1 and out == ""
    assert "load_bank holds neither cmos_control nor a pair of rails" in err


def test_no_pairs_are_refused_by_the_judge():
    with pytest.raises(WiringError, match="no pairs"):
        judge_pairs([])


# Pairs of each cell from its schematic
def test_pairs_of_each_cell():
    found = {cell: rail_pairs(cell, schematic_files(cell)) for cell in ("stage1", "stage3", "cmos_control", "adiabatic_driver", "driver_bit", "load_bank")}
    for cell, pairs in found.items():
        print(f"{cell}: {' '.join(f'{first}/{second}' for first, second in pairs) or 'no pairs'}")
    assert found["stage1"] == found["stage3"] == (("OT", "OF"), ("CT", "CF"), ("DT", "DF"))
    assert found["cmos_control"] == (("Q", "QB"), ("R", "RB"))
    assert found["adiabatic_driver"] == (("OT1", "OF1"), ("OT2", "OF2"), ("OUT", "OUTB"), ("Q", "QB"), ("R", "RB"))
    assert found["driver_bit"] == (
        ("XDRIVER_OT1", "XDRIVER_OF1"), ("XDRIVER_OT2", "XDRIVER_OF2"), ("OUT", "OUTB"), ("XDRIVER_Q", "XDRIVER_QB"), ("XDRIVER_R", "XDRIVER_RB"),
    )
    assert found["load_bank"] == ()


def test_two_cells_with_pairs_are_refused(tmp_path):
    twin = tmp_path / "twin.spice"
    twin.write_text(
        "* two stages\n.subckt nokit_twin PHI A AB B BB C CB VDD VSS\n"
        "XS1 PHI A AB B BB C CB VDD VSS stage1\nXS2 PHI C CB A AB B BB VDD VSS stage1\n.ends nokit_twin\n"
    )
    with pytest.raises(WiringError, match="2 instances of cells with rail pairs"):
        rail_pairs("nokit_twin", [ROOT / "cells" / "stage1.spice", twin])


def test_rails_on_one_net_are_refused(tmp_path):
    tied = tmp_path / "tied.spice"
    tied.write_text("* tied stage\n.subckt nokit_tied PHI A B C VDD VSS\nXS1 PHI A A B B C C VDD VSS stage1\n.ends nokit_tied\n")
    with pytest.raises(WiringError, match="two rails of its pairs are one net"):
        rail_pairs("nokit_tied", [ROOT / "cells" / "stage1.spice", tied])


# Breakdown of each pair
def test_detail_is_printed_on_request(capsys):
    _, plain, _ = run(capsys, CASE)
    assert "to each other net" not in plain
    status, out, _ = run(capsys, CASE, "--pairs-detail")
    assert status == 0
    assert read_figures(out, FIGURES) == read_figures(plain, FIGURES)

    # Check both rails side by side, largest first, adding up to each rail's wiring
    rows = section(out, "coupling of OT and OF to each other net")
    assert rows[0] == ["net", "OT", "OF", "difference"]
    nets = [row[0] for row in rows[1:-3]]
    assert nets == ["VSS", "PHI", "CT", "CF", "DT", "DF"]
    assert rows[-3:] == [["each", "other", "0.300", "0.300", "+0.000"], ["itself", "0.000", "0.000", "+0.000"], ["total", "4.200", "3.750", "+0.450"]]
    largest = [max(float(row[1]), float(row[2])) for row in rows[1:-3]]
    assert largest == sorted(largest, reverse=True)
    own = section(out, "coupling of CT and CF to each other net")
    assert own[-2] == ["itself", "0.100", "0.000", "+0.100"]

    for title in ("coupling of OT and OF", "coupling of CT and CF", "coupling of DT and DF"):
        rows = section(out, title)[1:]
        first = sum(float(row[-3]) for row in rows[:-1])
        second = sum(float(row[-2]) for row in rows[:-1])
        print(f"{title}: rows add to {first:.3f} and {second:.3f} fF, totals {rows[-1][1]} and {rows[-1][2]}")
        assert first == pytest.approx(float(rows[-1][1]), abs=2e-3)
        assert second == pytest.approx(float(rows[-1][2]), abs=2e-3)
