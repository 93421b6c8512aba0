# Timing bench of the CMOS control

import re
import time
from pathlib import Path

import pytest

from adiabatic.ngspice_output import read_repeated
from adiabatic.resistance import run_batch

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "cmos_timing.sp"
GATES = ROOT / "cells" / "cmos_gates.spice"
CONTROL = ROOT / "cells" / "cmos_control.spice"
CASES = ROOT / "tests" / "cases"
FIGURES = (
    "pulse_start_ns",
    "pulse_width_ns",
    "pulse_width_max_ns",
    "pulse_end_ns",
    "overlap_ns",
    "q_delay_ns",
    "r_delay_ns",
    "r_edge_ns",
    "errors",
    "glitches",
    "energy_fj",
    "clock_energy_fj",
    "unmeasured",
)
FAILING_NS = 99
BINDING = ("errors", "glitches", "overlap_ns")


def renamed_core(text):
    """The golden cmos_control renamed to cmos_control_core, which every stand-in wraps."""
    for pattern, name in ((r"^\.subckt cmos_control\b", ".subckt cmos_control_core"), (r"^\.ends cmos_control\b", ".ends cmos_control_core")):
        text, count = re.subn(pattern, name, text, flags=re.MULTILINE | re.IGNORECASE)
        if count != 1:
            raise ValueError(f"the control schematic holds {count} lines matching {pattern}, not one")
    return text


def bench_with(cells):
    """The timing bench as signoff would run it at tt, with the given cells in place of the extracted ones."""
    title, *body = BENCH.read_text().splitlines()
    return "\n".join([title, ".lib cornerMOSlv.lib mos_tt", ".temp 27", ".param vdd=1.2", cells, *body]) + "\n"


def standin(case):
    return GATES.read_text() + renamed_core(CONTROL.read_text()) + (CASES / case).read_text()


def figures_of(text):
    """Each figure of the bench, printed exactly once; the measures print their own lines beside them."""
    return {name: read_repeated(text, name, 1)[0] for name in FIGURES}


def run_bench(folder, cells, label):
    print(f"running the timing bench on {label} at tt", flush=True)
    started = time.monotonic()
    figures = figures_of(run_batch(folder, bench_with(cells)))
    print(f"{label}: finished in {time.monotonic() - started:.1f} s")
    print("  " + ", ".join(f"{name} = {figures[name]:g}" for name in FIGURES))
    return figures


def misses(figures):
    """The figures that fail the sign-off rows cmos_errors, cmos_glitches and cmos_overlap, each at most 0."""
    return [name for name in BINDING if figures[name] > 0]


# Schematic


def test_schematic_passes(tmp_path):
    figures = run_bench(tmp_path, GATES.read_text() + CONTROL.read_text(), "the schematic")
    assert misses(figures) == []
    assert figures["overlap_ns"] == 0 and figures["unmeasured"] == 0
    assert 0 < figures["pulse_start_ns"] < figures["pulse_end_ns"] < 1.6


# Stand-ins that the bench must fail


@pytest.mark.parametrize(
    "case, glitches, overlap_ns",
    [
        # R held high in three periods and dropped once in each, two crossings a period
        ("cmos_r_drop.spice", 6, 0.0),
        # R and RB both high for 1 ns after each of the seven rising edges, with two crossings on each held-low rail
        ("cmos_second_window.spice", 14, 1.0),
        ("cmos_short_window.spice", 14, 0.05),
    ],
)
def test_standin_fails(tmp_path, case, glitches, overlap_ns):
    figures = run_bench(tmp_path, standin(case), case)
    print(f"  misses: {misses(figures)}")
    assert misses(figures)
    assert figures["glitches"] == glitches
    assert figures["overlap_ns"] == pytest.approx(overlap_ns, abs=0.01)
    assert figures["errors"] == 0 and figures["unmeasured"] == 0


def test_missing_window_fails(tmp_path):
    figures = run_bench(tmp_path, standin("cmos_no_window.spice"), "cmos_no_window.spice")
    assert figures["unmeasured"] > 0
    assert figures["overlap_ns"] == figures["pulse_end_ns"] == FAILING_NS


# Worst period in either order


@pytest.mark.parametrize("case", ["cmos_uneven_low.spice", "cmos_uneven_high.spice"])
def test_worst_period_either_order(tmp_path, case):
    # Q is 0 1 1 0 1 0 0 1, so the wide windows lie inside the run for one case and at its ends for the other
    figures = run_bench(tmp_path, standin(case), case)
    assert figures["overlap_ns"] == pytest.approx(0.8, abs=0.02)
    assert figures["pulse_end_ns"] == pytest.approx(1.5, abs=0.02)
    assert figures["pulse_width_max_ns"] > 1.2
    assert misses(figures) == ["glitches", "overlap_ns"]


# Window count


@pytest.mark.parametrize("count, untimed", [(20, 0), (21, 7)])
def test_window_count_limit(tmp_path, count, untimed):
    cells = (CASES / "cmos_chatter.spice").read_text()
    assert "count=21" in cells
    print(f"running the timing bench on cmos_chatter.spice with {count} windows a period", flush=True)
    text = run_batch(tmp_path, bench_with(cells.replace("count=21", f"count={count}")))
    figures = figures_of(text)
    refusals = text.count("more than are timed")
    print(f"  {refusals} periods refused, unmeasured = {figures['unmeasured']:g}, glitches = {figures['glitches']:g}")
    assert refusals == untimed
    assert figures["overlap_ns"] == FAILING_NS


# Missing or garbled input


def test_missing_cell_fails(tmp_path):
    print("running the timing bench with no cmos_control", flush=True)
    with pytest.raises(RuntimeError, match="ngspice") as refused:
        figures_of(run_batch(tmp_path, bench_with(GATES.read_text())))
    print(str(refused.value)[-400:])


def test_changed_control_refused():
    with pytest.raises(ValueError, match="0 lines"):
        renamed_core(CONTROL.read_text().replace(".subckt cmos_control", ".subckt cmos_other"))
    twice = CONTROL.read_text() * 2
    with pytest.raises(ValueError, match="2 lines"):
        renamed_core(twice)


@pytest.mark.parametrize(
    "text, phrase",
    [
        ("overlap_ns = nan\n", "not finite"),
        ("overlap_ns = 0.1ns\n", "unparsed"),
        ("overlap_ns = 0\noverlap_ns = 0\n", "2 overlap_ns figures"),
        ("", "0 overlap_ns figures"),
    ],
)
def test_garbled_figures_refused(text, phrase):
    complete = "".join(f"{name} = 0\n" for name in FIGURES if name != "overlap_ns")
    with pytest.raises(ValueError, match=phrase):
        figures_of(complete + text)
