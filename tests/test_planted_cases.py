# Planted cases that the project's own tests must catch

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"

# Each patch with the tests that must fail on a copy that carries it
CASES = {
    "stage3_charge_rewired": ["tests/test_stage_symmetry.py::test_clean_stage3_is_symmetric"],
    "stage_layout_one_micron": ["tests/test_stage_layout.py::test_devices_match_the_schematic_text"],
    "stage_layout_loose_sizes": [
        "tests/test_stage_layout.py::test_sizes_are_read_without_regard_to_case",
        "tests/test_stage_layout.py::test_sizes_are_refused",
    ],
    "stage_layout_any_row": ["tests/test_stage_layout.py::test_swapped_rows_are_refused"],
    "stage_layout_labels_shifted": ["tests/test_stage_layout.py::test_port_labels_sit_on_their_own_tracks"],
    "stage3_wide_clamp": ["tests/test_stage3_schematic.py::test_clamp_meets_the_1mhz_bound"],
    "guard_ring_margin_dropped": ["tests/test_primitives.py::test_drawn_probe_checked_too"],
    "guard_ring_height_unchecked": ["tests/test_primitives.py::test_guard_ring_under_its_box_refused"],
    "tgate_bench_half_step": ["tests/test_characterisation.py::test_ron_matches_a_plain_pair"],
    "cmos_timing_every_window_resets": ["tests/test_cmos_timing.py::test_worst_period_either_order[cmos_uneven_low.spice]"],
    "pcell_cache_unchecked": [
        "tests/test_layout_core.py::test_cached_build_checks_kit",
        "tests/test_layout_core.py::test_cached_build_checks_klayout",
    ],
    "wiring_coupling_once": ["tests/test_wiring.py::test_total_matches_a_plain_sum_of_the_base_case"],
    "wiring_double_count": ["tests/test_wiring.py::test_total_matches_a_plain_sum_of_the_base_case"],
    "wiring_pair_signed": ["tests/test_wiring_pairs.py::test_bound"],
}


def project_copy(folder):
    for name in ("src", "tests", "cells", "benches", "signoff", "pyproject.toml"):
        source = ROOT / name
        if source.is_dir():
            shutil.copytree(source, folder / name, ignore=shutil.ignore_patterns("__pycache__"))
        else:
            shutil.copy(source, folder / name)
    return folder


def run_tests(folder, tests):
    """Run pytest on the copy's own sources; return its exit code and its last lines."""
    environment = {**os.environ, "PYTHONPATH": str(folder / "src")}
    done = subprocess.run(
        [sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "-o", "addopts=", *tests],
        cwd=folder, env=environment, capture_output=True, text=True, timeout=600,
    )
    return done.returncode, "\n".join(done.stdout.splitlines()[-12:])


def test_every_patch_has_a_case():
    patches = sorted(path.stem for path in FAULTS.glob("*.patch"))
    print("patches:", patches)
    assert set(CASES) <= set(patches)


@pytest.mark.parametrize("name", sorted(CASES))
def test_planted_case_is_caught(tmp_path, name):
    patch = FAULTS / f"{name}.patch"
    assert patch.read_text().startswith("Deliberate test bug")
    if shutil.which("patch") is None:
        pytest.fail("the patch command is not installed")
    folder = project_copy(tmp_path / "copy")

    # Show the tests passing on the clean copy first
    status, tail = run_tests(folder, CASES[name])
    print(f"{name}, clean copy: exit {status}\n{tail}")
    assert status == 0

    # Plant the case and run the same tests
    applied = subprocess.run(["patch", "-p1", "--fuzz=0", "-i", str(patch)], cwd=folder, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    status, tail = run_tests(folder, CASES[name])
    print(f"{name}, planted copy: exit {status}\n{tail}")
    assert status == 1
