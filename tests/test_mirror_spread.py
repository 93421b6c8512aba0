# Mirror spread against Pelgrom

import math
import re
from pathlib import Path

import pytest

from adiabatic.ngspice_output import read_repeated
from adiabatic.resistance import kit_models, run_batch
from sg13layout import library

CASES = Path(__file__).resolve().parent / "cases"
DECK = CASES / "mirror_spread.sp"
MIRROR = next(cell for cell in library.CELLS if cell.name == "mirror_1to1_u2")
SAMPLES = 100
PREFIX = "sg13g2_lv_nmos"

# The sample sigma of 100 figures has a standard error of about 7%, so 25% is 3.5 of them.
# A factor of 2 either way, or a dropped sqrt(2) for the pair, falls outside.
TOLERANCE = 0.25

# How the kit's sg13_lv_nmos draws each mismatch parameter
SCALING = {
    "delvto": f"delvto='agauss(0, {PREFIX}_delvto_mm/sqrt(m*l*w*1e12)",
    "factuo": f"factuo='agauss(1, {PREFIX}_factuo_mm/sqrt(m*l*w*1e12)",
    "dw": f"w='agauss(w, {PREFIX}_dw_mm,",
    "dl": f"l='agauss(l, {PREFIX}_dl_mm,",
}


def spread(values):
    """Sample standard deviation (n - 1 in the denominator) of two figures or more."""
    if len(values) < 2:
        raise ValueError(f"a spread needs two figures or more, not {len(values)}")
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def mismatch_coefficients(models):
    """The one-sigma mismatch parameters of sg13_lv_nmos, after checking that the model scales them as read."""
    parameters = (models / "sg13g2_moslv_mismatch.lib").read_text()
    model = (models / "sg13g2_moslv_mod_mismatch.lib").read_text()
    start = model.find(".subckt sg13_lv_nmos ")
    if start < 0:
        raise ValueError(f"no sg13_lv_nmos subcircuit in {models}")
    model = model[start : model.find(".ends", start)]

    coefficients = {}
    for name, usage in SCALING.items():
        found = re.search(rf"^\.param\s+{PREFIX}_{name}_mm\s*=\s*(\S+)", parameters, re.MULTILINE)
        if not found:
            raise ValueError(f"{PREFIX}_{name}_mm is not set in {models}")
        if usage not in model:
            raise ValueError(f"sg13_lv_nmos no longer applies {name} as {usage}")
        coefficients[name] = float(found.group(1))
    return coefficients


def pelgrom_sigma_pct(coefficients, gm_over_id, width, length, units):
    """Hand sigma of I(OUT)/I(IN) - 1 in percent, for a 1:1 mirror with units of width x length m on each side."""
    area = width * length * 1e12
    threshold = coefficients["delvto"] / math.sqrt(area)
    factor = coefficients["factuo"] / math.sqrt(area)
    beta = math.sqrt(factor**2 + (coefficients["dw"] / width) ** 2 + (coefficients["dl"] / length) ** 2)
    unit = math.hypot(gm_over_id * threshold, beta)
    return 100 * math.sqrt(2) * unit / math.sqrt(units)


# Deck shape


def test_deck_is_shaped_like_the_mirror():
    deck = DECK.read_text()
    params = MIRROR.unit.params()
    shape = f"sg13_lv_nmos w={params['w']} l={params['l']} ng={params['ng']}"
    units = "".join(MIRROR.pattern).count("A")
    print(f"{MIRROR.name}: {units} units of {shape} a side")
    assert MIRROR.ratio == 1
    assert len(re.findall(rf"^xa\d diode diode 0 0 {shape}$", deck, re.MULTILINE)) == units
    assert len(re.findall(rf"^xb\d out diode 0 0 {shape}$", deck, re.MULTILINE)) == units
    assert f"iref 0 in {32 * units * params['ng']}u" in deck
    assert len(re.findall(r"^xsample\d+ sample$", deck, re.MULTILINE)) == SAMPLES


# Spread against the hand value


@pytest.mark.parametrize("model, temp", [("mos_tt_mismatch", "27"), ("mos_ss_mismatch", "-40")])
def test_spread_against_pelgrom(tmp_path, model, temp):
    root, ngspice = kit_models()
    coefficients = mismatch_coefficients(ngspice / "models")
    print(f"kit coefficients: {coefficients}")

    # Run the hundred pairs at the corner
    deck = DECK.read_text()
    assert "mos_tt_mismatch" in deck and ".temp 27" in deck
    output = run_batch(tmp_path, deck.replace("mos_tt_mismatch", model).replace(".temp 27", f".temp {temp}"))
    gm_over_id = read_repeated(output, "gm_over_id", 1)[0]
    measured = spread(read_repeated(output, "deviation_pct", SAMPLES))

    # Compare with the hand value at the simulated gm/ID
    units = "".join(MIRROR.pattern).count("A")
    hand = pelgrom_sigma_pct(coefficients, gm_over_id, MIRROR.unit.w * 1e-6, MIRROR.unit.l * 1e-6, units)
    print(f"{model} at {temp} C: gm/ID {gm_over_id:.3f} /V, sigma {measured:.4f}% over {SAMPLES} pairs, by hand {hand:.4f}%, ratio {measured / hand:.3f}")
    assert abs(measured / hand - 1) <= TOLERANCE


def test_pelgrom_by_hand():
    coefficients = {"delvto": 0.004, "factuo": 0.0, "dw": 0.0, "dl": 0.0}
    assert pelgrom_sigma_pct(coefficients, 5.0, 1e-6, 1e-6, 1) == pytest.approx(100 * math.sqrt(2) * 5 * 0.004)
    assert pelgrom_sigma_pct(coefficients, 5.0, 2e-6, 2e-6, 1) == pytest.approx(100 * math.sqrt(2) * 5 * 0.002)
    assert pelgrom_sigma_pct(coefficients, 5.0, 1e-6, 1e-6, 4) == pytest.approx(100 * math.sqrt(2) * 5 * 0.002)
    beta_only = {"delvto": 0.0, "factuo": 0.003, "dw": 4e-9, "dl": 0.0}
    assert pelgrom_sigma_pct(beta_only, 5.0, 1e-6, 1e-6, 1) == pytest.approx(100 * math.sqrt(2) * 0.005)


# Refused figures


def test_spread_by_hand():
    assert spread([1.0, 3.0]) == pytest.approx(math.sqrt(2))
    assert spread([0.2, 0.2, 0.2]) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize(
    "text, phrase",
    [
        ("deviation_pct = 0.1\ndeviation_pct = nan\n", "not finite"),
        ("deviation_pct = 0.1\ndeviation_pct = 0.2%\n", "unparsed"),
        ("deviation_pct = 0.1\ndeviation_pct =\n", "unparsed"),
        ("deviation_pct = 0.1\nWarning from checkvalid: vector deviation_pct is not available or has zero length.\n", "1 deviation_pct figures"),
        ("deviation_u2_pct = 0.1\ndeviation_u2_pct = 0.2\n", "0 deviation_pct figures"),
        ("", "0 deviation_pct figures"),
    ],
)
def test_garbled_figures_refused(text, phrase):
    with pytest.raises(ValueError, match=phrase):
        spread(read_repeated(text, "deviation_pct", 2))


def test_one_figure_has_no_spread():
    with pytest.raises(ValueError, match="two figures or more"):
        spread(read_repeated("deviation_pct = 0.1\n", "deviation_pct", 1))


def test_missing_gm_over_id_refused():
    with pytest.raises(ValueError, match="0 gm_over_id figures"):
        read_repeated("deviation_pct = 0.1\n", "gm_over_id", 1)


@pytest.mark.parametrize("drop, phrase", [("dl_mm", "dl_mm is not set"), ("delvto_mm/sqrt", "no longer applies delvto")])
def test_unread_kit_coefficient_refused(tmp_path, drop, phrase):
    _, ngspice = kit_models()
    for name in ("sg13g2_moslv_mismatch.lib", "sg13g2_moslv_mod_mismatch.lib"):
        text = (ngspice / "models" / name).read_text()
        (tmp_path / name).write_text(text.replace(f"{PREFIX}_{drop}", f"{PREFIX}_other"))
    with pytest.raises(ValueError, match=phrase):
        mismatch_coefficients(tmp_path)
