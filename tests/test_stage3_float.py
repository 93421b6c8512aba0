# Idle rail of the last stage between resets

import math
import os
import re
import subprocess
import time
from pathlib import Path

from adiabatic import resistance

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "stage3_r3_float.sp"
LIMIT_MV = 60.0
TIMEOUT = 300
FIGURE = re.compile(r"^\s*(idle_mv_\w+)\s*=\s*(\S+)\s*$")


def figures(text):
    """Every idle_mv figure that the deck printed, as text; a name printed twice is refused."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            name, value = match.groups()
            if name in found:
                raise ValueError(f"{name} is printed twice")
            found[name] = value
    return found


def number(found, name):
    """A printed figure as a finite float; a missing or garbled one fails the test."""
    assert name in found, f"the deck printed no {name}, only {sorted(found)}"
    try:
        value = float(found[name])
    except ValueError:
        raise AssertionError(f"{name} = {found[name]!r} is not a number") from None
    assert math.isfinite(value), f"{name} = {value} is not finite"
    return value


def run_deck(folder):
    root, ngspice = resistance.kit_models()

    # Write a one-thread .spiceinit next to the run
    spiceinit = (ngspice / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(spiceinit.rstrip("\n") + "\nset num_threads=1\n")

    # Run the deck where it lies, so that its include of the stage resolves
    print(f"running {DECK.relative_to(ROOT)} in {folder}", flush=True)
    environment = {**os.environ, "PDK_ROOT": str(root), "PDK": resistance.KIT}
    started = time.monotonic()
    done = subprocess.run(
        ["ngspice", "-b", str(DECK)], cwd=folder, env=environment, capture_output=True, text=True, timeout=TIMEOUT
    )
    output = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(output)
    print(f"ngspice finished in {time.monotonic() - started:.1f} s with code {done.returncode}", flush=True)

    # Refuse a failed run
    assert done.returncode == 0, f"ngspice failed ({done.returncode}):\n{output[-3000:]}"
    complaints = [line for line in output.splitlines() if resistance.ERROR.search(line)]
    assert not complaints, "ngspice reported errors:\n" + "\n".join(complaints)
    return output


def test_figures_are_read_strictly():
    found = figures("idle_mv_10mhz = 11.2\nidle_mv_1mhz = nan\n")
    assert number(found, "idle_mv_10mhz") == 11.2
    for name in ("idle_mv_1mhz", "idle_mv_50mhz"):
        try:
            number(found, name)
        except AssertionError as error:
            print("refused:", error)
        else:
            raise AssertionError(f"{name} was accepted")


def test_reset_holds_the_idle_rail(tmp_path):
    found = figures(run_deck(tmp_path))
    print("figures:", found)

    # Hold the 10 MHz level to the limit
    level_10mhz = number(found, "idle_mv_10mhz")
    print(f"idle rail at 10 MHz: {level_10mhz:.2f} mV (limit {LIMIT_MV:.0f} mV)")
    assert 0 <= level_10mhz < LIMIT_MV

    # Report the 1 MHz level
    level_1mhz = number(found, "idle_mv_1mhz")
    print(f"idle rail at 1 MHz: {level_1mhz:.2f} mV (reported)")
    assert level_1mhz >= 0
