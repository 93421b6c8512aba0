# Load bank sizing and schematic

import shutil
from pathlib import Path

import pytest

from adiabatic import load_bank, ngspice_output, resistance, spice_reader

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "cells" / "load_bank.spice"

# Figures of the design review for a 9.08 um unit and the bank at the passive corners
REVIEW_UNIT_UM = 9.08
REVIEW_AREA_FARAD = 123.6e-15
REVIEW_PERIMETER_FARAD = 1.45e-15
REVIEW_UNIT_FARAD = 125.0e-15
REVIEW_BANK_FARAD = {"bcs": 1.8e-12, "wcs": 2.2e-12}

# Capacitance coefficients that the architecture quotes from the kit
KIT_AREA = 1.5e-15
KIT_PERIMETER = 40e-18
KIT_AREA_SCALE = {"typ": 1.0, "bcs": 0.9, "wcs": 1.1}

MEASURE_HERTZ = 1e6


def kit_copy(tmp_path):
    """A copy of the kit's capacitor model files to spoil."""
    folder = tmp_path / "models"
    folder.mkdir()
    for name in (load_bank.CORNER_FILE, "capacitors_mod.lib"):
        shutil.copy(load_bank.models_folder() / name, folder / name)
    return folder


def spoil(path, old, new):
    text = path.read_text()
    assert old in text, f"{old!r} is not in {path}"
    path.write_text(text.replace(old, new, 1))


# Kit coefficients


@pytest.mark.parametrize("corner", load_bank.CORNERS)
def test_coefficients_read_from_the_kit(corner):
    kit = load_bank.coefficients(corner)
    print(f"{corner}: area {kit.area * 1e15:.4f} fF/um2, perimeter {kit.perimeter * 1e18:.2f} aF/um, series {kit.series_ohm * 1e3:g} mohm")
    assert kit.area == pytest.approx(KIT_AREA * KIT_AREA_SCALE[corner], rel=1e-9)
    assert kit.perimeter == pytest.approx(KIT_PERIMETER, rel=1e-9)
    assert kit.series_ohm == pytest.approx(0.055, rel=1e-9)


def test_review_unit_by_hand():
    kit = load_bank.coefficients("typ")
    side = REVIEW_UNIT_UM
    area, edge = kit.area * side * side, kit.perimeter * 4 * side
    total = load_bank.unit_capacitance(side, side)
    print(f"{side} um unit: {area * 1e15:.2f} fF of area, {edge * 1e15:.3f} fF of perimeter, {total * 1e15:.2f} fF in all")
    print(f"review: {REVIEW_AREA_FARAD * 1e15:.1f} + {REVIEW_PERIMETER_FARAD * 1e15:.2f} = {REVIEW_UNIT_FARAD * 1e15:.1f} fF")
    assert total == pytest.approx(area + edge, rel=1e-12)
    assert area == pytest.approx(REVIEW_AREA_FARAD, rel=0.01)
    assert edge == pytest.approx(REVIEW_PERIMETER_FARAD, rel=0.01)
    assert total == pytest.approx(REVIEW_UNIT_FARAD, rel=0.01)


def test_rectangle_counts_both_edges():
    kit = load_bank.coefficients("typ")
    expected = kit.area * 6 * 12 + kit.perimeter * 2 * (6 + 12)
    assert load_bank.unit_capacitance(6, 12) == pytest.approx(expected, rel=1e-12)
    assert load_bank.unit_capacitance(12, 6) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("size", [0, -9.03, float("nan"), "9.03u"])
def test_bad_unit_size_refused(size):
    with pytest.raises(ValueError, match="positive width and length"):
        load_bank.unit_capacitance(size, 9.03)


# Unit choice


def test_chosen_unit_meets_the_target():
    side = load_bank.unit_size()
    bank = load_bank.bank_capacitance(side)
    error = bank / load_bank.TARGET_FARAD - 1
    print(f"unit {side} um, bank with a {load_bank.STRAP_FARAD * 1e15:g} fF strap {bank * 1e12:.4f} pF ({error:+.3%})")
    assert round(side / load_bank.GRID_UM, 6).is_integer()
    assert abs(error) <= load_bank.TOLERANCE


def test_grid_neighbours_move_the_bank_their_way():
    side = load_bank.unit_size()
    step = load_bank.GRID_UM
    smaller, chosen, larger = (load_bank.bank_capacitance(round(side + offset, 9)) for offset in (-step, 0, step))
    print(f"{side - step:g} um {smaller * 1e12:.4f} pF, {side:g} um {chosen * 1e12:.4f} pF, {side + step:g} um {larger * 1e12:.4f} pF")
    assert smaller < chosen < larger

    # Check that neither neighbour lies nearer the target
    target = load_bank.TARGET_FARAD
    assert abs(chosen - target) <= abs(smaller - target)
    assert abs(chosen - target) <= abs(larger - target)


@pytest.mark.parametrize("strap", [0.0, 20e-15, 80e-15])
def test_unit_follows_the_strap(strap):
    side = load_bank.unit_size(strap_farad=strap)
    bank = load_bank.bank_capacitance(side, strap_farad=strap)
    print(f"strap {strap * 1e15:g} fF: unit {side:g} um, bank {bank * 1e12:.4f} pF")
    assert abs(bank / load_bank.TARGET_FARAD - 1) <= load_bank.TOLERANCE
    assert side <= load_bank.unit_size(strap_farad=0.0)


def test_coarse_grid_refused():
    with pytest.raises(ValueError, match="off") as refusal:
        load_bank.unit_size(grid=2.0)
    print(refusal.value)


@pytest.mark.parametrize("corner", ["bcs", "wcs"])
def test_bank_at_passive_corners(corner):
    side = load_bank.unit_size()
    bank = load_bank.bank_capacitance(side, corner)
    print(f"{corner}: {bank * 1e12:.4f} pF with the strap, review {REVIEW_BANK_FARAD[corner] * 1e12:.1f} pF")
    assert bank == pytest.approx(REVIEW_BANK_FARAD[corner], rel=0.01)


# Spoiled model files


@pytest.mark.parametrize(
    "name, old, new, corner, phrase",
    [
        ("capacitors_mod.lib", ".model cmim_core", ".model cmim_kore", "typ", "0 cmim_core cards"),
        ("capacitors_mod.lib", "CJSW=40E-18", "CJSW=40E-1x", "typ", "no expression this reader takes"),
        ("capacitors_mod.lib", " CJSW=40E-18", "", "typ", "has no CJSW"),
        ("capacitors_mod.lib", "CJ=cap_carea", "CJ=cap_careas", "typ", "not defined there"),
        ("capacitors_mod.lib", "CJSW=40E-18)", "CJSW=40E-18 NARROW=1E-7)", "typ", "does not model"),
        ("capacitors_mod.lib", "CJSW=40E-18)", "CJSW=40E-18)\n.model cmim_core C (CJ=1E-15 CJSW=1E-17)", "typ", "a second cmim_core card"),
        ("capacitors_mod.lib", "C1 1 MINUS cmim_core l=l/sf", "C1 1 MINUS cmim_core l=l", "typ", "not sized l=l/sf"),
        ("capacitors_mod.lib", ".param sf=1E-6", ".param sf=", "typ", "garbled .param line"),
        ("capacitors_mod.lib", "R1 PLUS 1 r=55m", "R1 PLUS 1 r=55q", "typ", "no expression this reader takes"),
        ("cornerCAP.lib", ".param cap_carea = 0.9*1.5E-15", ".param cap_carea = 0.9**1.5E-15", "bcs", "no expression this reader takes"),
        ("cornerCAP.lib", ".ENDL cap_typ\n", "\n", "typ", "unexpected line in section cap_typ"),
        ("cornerCAP.lib", ".LIB cap_wcs\n", ".LIB cap_wcx\n", "wcs", "no section cap_wcs"),
        ("cornerCAP.lib", ".include capacitors_mod.lib\n.ENDL cap_typ", ".ENDL cap_typ", "typ", "includes no model file"),
    ],
)
def test_garbled_model_refused(tmp_path, name, old, new, corner, phrase):
    models = kit_copy(tmp_path)
    spoil(models / name, old, new)
    with pytest.raises(ValueError, match=phrase) as refusal:
        load_bank.coefficients(corner, models)
    print(refusal.value)


def test_truncated_model_refused(tmp_path):
    models = kit_copy(tmp_path)
    path = models / "capacitors_mod.lib"
    text = path.read_text()
    path.write_text(text[: text.index(".ends cap_cmim")])
    with pytest.raises(ValueError, match="has no .ends") as refusal:
        load_bank.coefficients("typ", models)
    print(refusal.value)


@pytest.mark.parametrize("name", [load_bank.CORNER_FILE, "capacitors_mod.lib"])
def test_missing_model_file_refused(tmp_path, name):
    models = kit_copy(tmp_path)
    (models / name).unlink()
    with pytest.raises(ValueError, match="no model file") as refusal:
        load_bank.unit_size(models=models)
    print(refusal.value)


def test_empty_model_file_refused(tmp_path):
    models = kit_copy(tmp_path)
    (models / "capacitors_mod.lib").write_text("")
    with pytest.raises(ValueError, match="holds no statement") as refusal:
        load_bank.coefficients("typ", models)
    print(refusal.value)


def test_unset_kit_refused(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(ValueError, match="PDK_ROOT is not set"):
        load_bank.coefficients("typ")


def test_unknown_corner_refused():
    with pytest.raises(ValueError, match="unknown capacitor corner"):
        load_bank.coefficients("nokit")


# Generated schematic


def test_schematic_is_current():
    text = SCHEMATIC.read_text()
    lines = text.splitlines()
    print(lines[1])
    assert lines[1].startswith(f"* Generated by {load_bank.COMMAND}; ")
    assert text == load_bank.schematic_text(load_bank.unit_size())


def test_schematic_holds_the_array_and_its_ring():
    bank = spice_reader.read(SCHEMATIC)["load_bank"]
    side = load_bank.unit_size()
    assert bank.ports == ["RAIL", "VSS"]

    # Sort the units into active and dummy
    active = [device for device in bank.devices if device.name.startswith("XC_")]
    dummy = [device for device in bank.devices if device.name.startswith("XD_")]
    print(f"{len(active)} active units, {len(dummy)} dummies, {len(bank.devices)} devices")
    assert len(active) == 16 and len(dummy) == 20
    assert len(active) + len(dummy) == len(bank.devices)

    # Check nets, sizes and places on the 6 x 6 grid
    for device in bank.devices:
        assert device.model == "cap_cmim"
        assert set(device.params) == {"w", "l"}
        assert spice_reader.value(device.params["w"]) == pytest.approx(side * 1e-6, rel=1e-12)
        assert spice_reader.value(device.params["l"]) == pytest.approx(side * 1e-6, rel=1e-12)
    assert all(device.nets == ["RAIL", "VSS"] for device in active)
    assert all(device.nets == ["VSS", "VSS"] for device in dummy)
    expected = {f"X{'C' if 1 <= r <= 4 and 1 <= c <= 4 else 'D'}_{r}_{c}" for r in range(6) for c in range(6)}
    assert {device.name for device in bank.devices} == expected


# Second simulation


def measured_bank(folder, schematic, corner):
    """Capacitance from RAIL to VSS of a load_bank subcircuit, by an ngspice AC run at 1 MHz."""
    deck = f"""* Capacitance of the load bank
.lib cornerCAP.lib cap_{corner}
.include {schematic}
XBANK rail 0 load_bank
VRAIL rail 0 dc 0 ac 1
.control
ac lin 1 {MEASURE_HERTZ:g} {MEASURE_HERTZ:g}
let bank_farad = -imag(i(vrail)) / (2 * pi * real(frequency))
set numdgt=12
print bank_farad > figures.txt
.endc
.end
"""
    lines = resistance.run_ngspice(folder, deck, "figures.txt")
    return ngspice_output.read_figures("\n".join(lines), ["bank_farad"])["bank_farad"]


@pytest.mark.parametrize("corner", load_bank.CORNERS)
def test_simulated_bank_matches_the_code(tmp_path, corner):
    side = load_bank.unit_size()
    expected = load_bank.bank_capacitance(side, corner, strap_farad=0.0)
    measured = measured_bank(tmp_path, SCHEMATIC, corner)
    print(f"cap_{corner}: ngspice {measured * 1e15:.2f} fF, code {expected * 1e15:.2f} fF ({measured / expected - 1:+.4%})")
    assert measured == pytest.approx(expected, rel=0.01)


def test_simulation_sees_a_dummy_on_the_rail(tmp_path):
    schematic = tmp_path / "load_bank.spice"
    schematic.write_text(SCHEMATIC.read_text().replace("XD_0_0 VSS VSS", "XD_0_0 RAIL VSS", 1))
    expected = load_bank.bank_capacitance(load_bank.unit_size(), strap_farad=0.0)
    measured = measured_bank(tmp_path / "run", schematic, "typ")
    print(f"dummy on the rail: ngspice {measured * 1e15:.2f} fF against {expected * 1e15:.2f} fF ({measured / expected - 1:+.2%})")
    assert measured > expected * 1.05
