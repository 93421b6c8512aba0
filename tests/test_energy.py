# Energy model against hand values and an ngspice transient

import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from adiabatic.energy import (
    lagging_rail,
    SINE_CORRECTION,
    average_resistance,
    cycle_loss,
    leakage_energy,
    rail_loss,
    rail_loss_halves,
    ramp_loss,
    sine_loss,
    switching_energy,
)
from adiabatic.ngspice_output import read_figures

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "rc_sine.sp"
FIGURES = ["loss_rise_j", "loss_fall_j", "loss_cycle_j", "cv2_j"]

# Operating point of the hand values
R, C, V, F = 1e3, 2e-12, 1.2, 1e7
TR = 50e-9


def step(first, second):
    """R of first on the rise and second on the fall."""
    return lambda theta: np.where(theta < math.pi, first, second)


def test_hand_values():
    print(f"ramp {ramp_loss(R, C, V, TR):.6e} J, sine {sine_loss(R, C, V, TR):.6e} J")
    assert SINE_CORRECTION == pytest.approx(1.2337005501, rel=1e-10)

    # Take (R C / Tr) C V^2 = 0.04 x 2.88 pJ
    assert ramp_loss(R, C, V, TR) == pytest.approx(1.152e-13, rel=1e-12)
    assert sine_loss(R, C, V, TR) == pytest.approx(1.4212230337e-13, rel=1e-9)
    assert cycle_loss(R, R, C, V, F) == pytest.approx(2.8424460675e-13, rel=1e-9)
    assert sine_loss(R, C, V, TR) / ramp_loss(R, C, V, TR) == pytest.approx(math.pi**2 / 8, rel=1e-12)

    # Check the ratio of the stage-3 note, 1.234 x 4e-5 x (R_rise + R_fall)
    ratio = cycle_loss(319, 332, C, V, F) / (C * V**2)
    print(f"tt stage 3 ratio {ratio:.4f}")
    assert ratio == pytest.approx(SINE_CORRECTION * 4e-5 * 651, rel=1e-12)

    assert switching_energy(C, V) == pytest.approx(2.88e-12, rel=1e-12)
    assert switching_energy(C, V, transitions=3) == pytest.approx(8.64e-12, rel=1e-12)
    assert leakage_energy(1e-9, V, F) == pytest.approx(1.2e-16, rel=1e-12)


def test_cycle_of_equal_and_unequal_resistance():
    assert cycle_loss(R, R, C, V, F) == pytest.approx(2 * sine_loss(R, C, V, TR), rel=1e-12)
    for first, second in [(500.0, 200.0), (200.0, 500.0)]:
        expected = sine_loss(first, C, V, TR), sine_loss(second, C, V, TR)
        rise, fall = rail_loss_halves(step(first, second), C, V, F)
        print(f"rise {first:.0f} ohm, fall {second:.0f} ohm: halves {rise:.4e} J, {fall:.4e} J")
        assert rise == pytest.approx(expected[0], rel=1e-9)
        assert fall == pytest.approx(expected[1], rel=1e-9)
        assert cycle_loss(first, second, C, V, F) == pytest.approx(rise + fall, rel=1e-9)
        assert average_resistance(step(first, second)) == pytest.approx((first, second), rel=1e-9)


def test_rail_loss_of_constant_and_varying_resistance():
    constant = rail_loss(lambda theta: np.full_like(theta, R), C, V, F)
    print(f"constant R: rail_loss {constant:.6e} J, cycle_loss {cycle_loss(R, R, C, V, F):.6e} J")
    assert constant == pytest.approx(cycle_loss(R, R, C, V, F), rel=1e-9)

    # Weight R0 (1 + sin^2) with sin^2: (2/pi)(pi/2 + 3 pi/8) R0 = 1.75 R0 on each half
    averages = average_resistance(lambda theta: 300.0 * (1 + np.sin(theta) ** 2))
    print(f"R0 (1 + sin^2 theta): averages {averages[0]:.4f}, {averages[1]:.4f} ohm")
    assert averages == pytest.approx((525.0, 525.0), rel=1e-9)

    # Allow an open switch where the current is zero
    open_at_minima = lambda theta: np.where(np.abs(np.sin(theta)) < 1e-12, np.inf, 300.0)
    assert rail_loss(open_at_minima, C, V, F) == pytest.approx(cycle_loss(300, 300, C, V, F), rel=1e-9)


def test_open_switch_refused():
    open_switch = lambda theta: np.where((theta > 2.0) & (theta < 2.2), np.inf, 300.0)
    with pytest.raises(ValueError, match=r"infinite at theta = 2\.0") as refusal:
        rail_loss(open_switch, C, V, F)
    print(refusal.value)
    with pytest.raises(ValueError, match="infinite"):
        average_resistance(open_switch)


def test_slow_switch_refused():
    # Place Tr/5 = 10 ns at 5 kohm and 2 pF
    inside = rail_loss(lambda theta: np.full_like(theta, 4.99e3), C, V, F)
    print(f"4.99 kohm accepted: {inside:.4e} J")
    with pytest.raises(ValueError, match=r"R C = 5010 ohm x 2e-12 F = 1\.002e-08 s .* exceeds 0\.2 Tr = 1e-08 s") as refusal:
        rail_loss(lambda theta: np.full_like(theta, 5.01e3), C, V, F)
    print(refusal.value)

    # Refuse a slow fall alone
    with pytest.raises(ValueError, match="exceeds"):
        rail_loss_halves(step(300.0, 6e3), C, V, F)


BAD_INPUTS = {
    "ramp negative R": lambda: ramp_loss(-1.0, C, V, TR),
    "ramp zero C": lambda: ramp_loss(R, 0.0, V, TR),
    "ramp negative V": lambda: ramp_loss(R, C, -V, TR),
    "ramp zero Tr": lambda: ramp_loss(R, C, V, 0.0),
    "sine negative C": lambda: sine_loss(R, -C, V, TR),
    "cycle negative fall R": lambda: cycle_loss(R, -1.0, C, V, F),
    "cycle zero frequency": lambda: cycle_loss(R, R, C, V, 0.0),
    "cycle zero V": lambda: cycle_loss(R, R, C, 0.0, F),
    "rail negative R": lambda: rail_loss(lambda theta: np.full_like(theta, -1.0), C, V, F),
    "rail zero C": lambda: rail_loss(lambda theta: np.full_like(theta, R), 0.0, V, F),
    "rail negative frequency": lambda: rail_loss(lambda theta: np.full_like(theta, R), C, V, -F),
    "switching zero C": lambda: switching_energy(0.0, V),
    "switching zero V": lambda: switching_energy(C, 0.0),
    "leakage zero frequency": lambda: leakage_energy(1e-9, V, 0.0),
    "leakage negative V": lambda: leakage_energy(1e-9, -V, F),
}


@pytest.mark.parametrize("name", BAD_INPUTS)
def test_bad_inputs_refused(name):
    with pytest.raises(ValueError) as refusal:
        BAD_INPUTS[name]()
    print(refusal.value)


def test_figures_read():
    log = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nNo. of Data Rows : 12008\n"
    log += "loss_rise_j = 1.399129e-13\ncv2_j = 2.880000e-12\n"
    assert read_figures(log, ["loss_rise_j", "cv2_j"]) == {"loss_rise_j": 1.399129e-13, "cv2_j": 2.88e-12}


@pytest.mark.parametrize(
    "log, phrase",
    [
        ("loss_rise_j = 1.4e-13\ncv2_j = garbled\n", "line 2: unparsed figure: cv2_j = garbled"),
        ("loss_rise_j = \ncv2_j = 2.88e-12\n", "line 1: unparsed figure"),
        ("loss_rise_j = 1.4e-13 at=1e-7\ncv2_j = 2.88e-12\n", "line 1: unparsed figure"),
        ("loss_rise_j = nan\ncv2_j = 2.88e-12\n", "not finite"),
        ("cv2_j = 2.88e-12\n", "figures not printed: loss_rise_j"),
        ("loss_rise_j = 1.4e-13\ncv2_j = 2.88e-12\nloss_rise_j = 1.5e-13\n", "line 3: figure loss_rise_j printed twice"),
    ],
)
def test_bad_figures_refused(log, phrase):
    with pytest.raises(ValueError) as refusal:
        read_figures(log, ["loss_rise_j", "cv2_j"])
    print(refusal.value)
    assert phrase in str(refusal.value)


def run_deck(folder, resistance):
    """Run benches/rc_sine.sp in folder with r set to resistance, and return its figures."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")

    # Copy the deck with its r replaced
    text = DECK.read_text()
    text, count = re.subn(r"(?m)^\.param r=.*$", f".param r={resistance:g}", text)
    assert count == 1, "benches/rc_sine.sp has no single .param r line"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "rc_sine.sp").write_text(text)
    (folder / ".spiceinit").write_text("set num_threads=1\n")

    # Run it in batch mode
    print(f"running rc_sine.sp at r = {resistance:g} ohm in {folder}")
    result = subprocess.run(["ngspice", "-b", "rc_sine.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    if result.returncode != 0:
        pytest.fail(f"ngspice ended with {result.returncode}:\n{result.stdout}\n{result.stderr}")
    figures = read_figures(result.stdout, FIGURES)
    print(", ".join(f"{name} = {figures[name]:.6e}" for name in FIGURES))
    return figures


def test_transient_against_model(tmp_path):
    figures = run_deck(tmp_path / "r1k", 1e3)
    assert figures["cv2_j"] == pytest.approx(C * V**2, rel=1e-6)

    # Compare the rise and the full cycle with the model, which neglects the rail's lag
    for name, model in [("loss_rise_j", sine_loss(R, C, V, TR)), ("loss_cycle_j", cycle_loss(R, R, C, V, F))]:
        difference = figures[name] / model - 1
        print(f"{name}: transient {figures[name]:.6e} J, model {model:.6e} J, difference {100 * difference:+.2f}%")
        assert abs(difference) < 0.05
    assert figures["loss_fall_j"] == pytest.approx(figures["loss_rise_j"], rel=1e-3)


def test_transient_scales_with_resistance(tmp_path):
    # Halve R rather than double it: at 2 kohm the rail lag alone takes 4.4% off the doubling
    low = run_deck(tmp_path / "r500", 500.0)
    high = run_deck(tmp_path / "r1k", 1e3)
    for name in ["loss_rise_j", "loss_cycle_j"]:
        ratio = high[name] / low[name]
        print(f"{name}: 1 kohm over 500 ohm = {ratio:.4f}")
        assert ratio == pytest.approx(2.0, rel=0.05)


@pytest.mark.parametrize("resistance", [1e3, 20e3])
def test_lagging_rail_against_transient(tmp_path, resistance):
    # At 20 kohm R C is 0.8 Tr, where the slow-switch model refuses and the rail lags far behind PHI
    figures = run_deck(tmp_path / f"r{resistance:g}", resistance)
    loss, swing = lagging_rail(lambda theta: np.full_like(theta, resistance), C, V, F)
    difference = loss / figures["loss_cycle_j"] - 1
    print(f"{resistance:g} ohm: transient {figures['loss_cycle_j']:.6e} J, lagging model {loss:.6e} J ({100 * difference:+.3f}%), swing {swing:.4f}")
    assert abs(difference) < 0.005


def test_lagging_rail_holds_behind_an_open_switch():
    # An open switch holds the rail at 0 V and loses nothing
    loss, swing = lagging_rail(lambda theta: np.full_like(theta, np.inf), C, V, F)
    print(f"always open: loss {loss:.4e} J, swing {swing:.4f}")
    assert loss == 0 and swing == 0

    # Open on the fall only: the rail waits at V and is dumped at the next minimum, which costs about C V^2 / 2
    loss, swing = lagging_rail(lambda theta: np.where(theta < math.pi, 1e3, np.inf), C, V, F)
    expected = C * V**2 / 2 + sine_loss(1e3, C, V, TR)
    print(f"open on the fall: loss {loss:.4e} J against {expected:.4e} J, swing {swing:.4f}")
    assert loss == pytest.approx(expected, rel=0.05)

    # The dumped rail meets PHI on its way up, about 80 mV above 0 V, so the swing stays under V
    assert 0.9 < swing < 0.95


@pytest.mark.parametrize("steps, periods", [(99, 3), (4000, 1)])
def test_lagging_rail_refuses_short_runs(steps, periods):
    with pytest.raises(ValueError, match="steps must be 100 or more"):
        lagging_rail(lambda theta: np.full_like(theta, 1e3), C, V, F, steps=steps, periods=periods)
