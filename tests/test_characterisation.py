# Characterisation benches of the primitives

import math
import os
import subprocess
import time
from pathlib import Path

import pytest

from adiabatic import load_bank, resistance
from adiabatic.ngspice_output import read_figures
from sg13layout import library, spice
from sg13layout.cap_array import CapArray
from sg13layout.pcells import PCellLibrary
from sg13layout.tgate import TGatePair

ROOT = Path(__file__).resolve().parents[1]
TGATE_DECK = ROOT / "benches" / "tgate.sp"
CAP_DECK = ROOT / "benches" / "cap.sp"
TGATES = [cell for cell in library.CELLS if isinstance(cell, TGatePair)]
ARRAYS = [cell for cell in library.CELLS if isinstance(cell, CapArray)]
VDD = 1.2
TIMEOUT = 60

TGATE_FIGURES = [f"{figure}_{size}_ohm" for size in ("w2", "w4", "w8") for figure in ("ron", "ronb")]
CAP_SIZES = [array.name.removeprefix("cap_array_") for array in ARRAYS]
CAP_FIGURES = [f"{figure}_{size}_{unit}" for size in CAP_SIZES for figure, unit in (("cap", "ff"), ("dev", "pct"))]

# Coefficients of cap_cmim at typ from the kit's model card, in fF/um2 and fF/um
HAND_AREA = 1.5
HAND_EDGE = 0.04


def run_ngspice(folder, text):
    """Run a deck in batch ngspice with one thread and return its standard output.

    A failed run or an error line raises RuntimeError. The figures are read from standard output alone,
    because ngspice ends its standard error with memory lines such as "Stack = 0 bytes".
    """
    _, ngspice = resistance.kit_models()
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit = (ngspice / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(spiceinit.rstrip("\n") + "\nset num_threads=1\n")
    (folder / "deck.sp").write_text(text)

    # Run where the deck lies
    environment = {**os.environ, "PDK": resistance.KIT}
    started = time.monotonic()
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True, text=True, timeout=TIMEOUT)
    output = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(output)
    print(f"ngspice in {folder.name}: code {done.returncode} after {time.monotonic() - started:.1f} s", flush=True)
    if done.returncode != 0:
        raise RuntimeError(f"ngspice failed ({done.returncode}):\n{output[-2000:]}")
    complaints = [line for line in output.splitlines() if resistance.ERROR.search(line)]
    if complaints:
        raise RuntimeError("ngspice reported errors:\n" + "\n".join(complaints))
    return done.stdout


def bench_text(deck, cells, root):
    """The deck as signoff runs it at tt: models and supply after the title, then the cells, with $ROOT resolved."""
    _, ngspice = resistance.kit_models()
    title, *body = deck.read_text().splitlines()
    header = [
        f".lib {ngspice}/models/cornerMOSlv.lib mos_tt",
        f".lib {ngspice}/models/cornerCAP.lib cap_typ",
        ".temp 27",
        f".param vdd={VDD}",
        *cells,
    ]
    return "\n".join([title, *header, *(line.replace("$ROOT", str(root)) for line in body)]) + "\n"


def schematic_cells(primitives):
    return [spice.subcircuit(primitive.netlist()) for primitive in primitives]


@pytest.fixture(scope="module")
def drawn_arrays(tmp_path_factory):
    """Draw every array from a PCell build of its own, so that capacitance() has the drawn units."""
    pcells = PCellLibrary(tmp_path_factory.mktemp("pcells"))
    for array in ARRAYS:
        array.request(pcells)
    pcells.build()
    return {array.name: array.draw(pcells) for array in ARRAYS}


@pytest.fixture(scope="module")
def tgate_figures(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tgate")
    output = run_ngspice(folder, bench_text(TGATE_DECK, schematic_cells(TGATES), folder))
    return read_figures(output, TGATE_FIGURES)


# Transmission gates


def test_ron_matches_a_plain_pair(tgate_figures, tmp_path):
    gate = next(gate for gate in TGATES if gate.name == "tgate_pair_w2")
    nmos, pmos = gate.units["nmos"], gate.units["pmos"]
    _, ngspice = resistance.kit_models()

    # Force 10 uA into one nMOS and one pMOS of the gate's full width, both fingers in one device
    current = 10e-6
    deck = "\n".join([
        "Plain nMOS and pMOS in parallel, current forced at mid-supply",
        f".lib {ngspice}/models/cornerMOSlv.lib mos_tt",
        ".temp 27",
        f"xn y vdd a 0 {nmos.model} w={2 * nmos.w:g}u l={nmos.l:g}u ng={2 * nmos.ng}",
        f"xp y 0 a vdd {pmos.model} w={2 * pmos.w:g}u l={pmos.l:g}u ng={2 * pmos.ng}",
        f"vvdd vdd 0 {VDD}",
        f"va a 0 {VDD / 2}",
        f"iforce 0 y {current}",
        ".control",
        "op",
        f"let plain_ohm = (v(y)-v(a))/{current}",
        "print plain_ohm",
        ".endc",
        ".end",
    ])
    plain = read_figures(run_ngspice(tmp_path, deck), ["plain_ohm"])["plain_ohm"]
    bench = tgate_figures["ron_w2_ohm"]
    print(f"tgate_pair_w2 at tt: bench {bench:.1f} ohm, plain pair {plain:.1f} ohm")
    assert plain > 0
    assert bench == pytest.approx(plain, rel=0.03)


def test_ron_halves_with_each_width_step(tgate_figures):
    for figure in ("ron", "ronb"):
        values = [tgate_figures[f"{figure}_{size}_ohm"] for size in ("w2", "w4", "w8")]
        print(f"{figure}: " + ", ".join(f"{value:.1f}" for value in values) + " ohm")
        assert values[0] > 0
        assert values[1] == pytest.approx(values[0] / 2, rel=0.05)
        assert values[2] == pytest.approx(values[1] / 2, rel=0.05)


def test_both_gates_of_a_pair_match(tgate_figures):
    for size in ("w2", "w4", "w8"):
        assert tgate_figures[f"ronb_{size}_ohm"] == pytest.approx(tgate_figures[f"ron_{size}_ohm"], rel=1e-3)


def test_disabled_gates_read_as_open(tmp_path):
    # Swap EN and ENB, so that every gate is off and the step meets only leakage
    deck = bench_text(TGATE_DECK, schematic_cells(TGATES), tmp_path).replace(" vdd 0 vdd 0 tgate_pair", " 0 vdd vdd 0 tgate_pair")
    figures = read_figures(run_ngspice(tmp_path, deck), TGATE_FIGURES)
    print(f"disabled: ron_w2 {figures['ron_w2_ohm']:.3g} ohm")
    assert figures["ron_w2_ohm"] > 1e6


def test_missing_cell_fails_the_bench(tmp_path):
    cells = schematic_cells([gate for gate in TGATES if gate.name != "tgate_pair_w4"])
    with pytest.raises(RuntimeError) as refusal:
        run_ngspice(tmp_path, bench_text(TGATE_DECK, cells, tmp_path))
    print(str(refusal.value)[-300:])


def test_garbled_figure_is_refused():
    with pytest.raises(ValueError, match="unparsed"):
        read_figures("ron_w2_ohm = 2.5e3ohm\n", TGATE_FIGURES)
    with pytest.raises(ValueError, match="not printed"):
        read_figures("ron_w2_ohm = 2549.5\n", TGATE_FIGURES)


# Capacitor arrays


def hand_capacitance_ff(array):
    return array.rows * array.columns * (HAND_AREA * array.side**2 + HAND_EDGE * 4 * array.side)


def test_drawn_capacitance_by_hand(drawn_arrays):
    kit = load_bank.coefficients("typ")
    for array in ARRAYS:
        drawn = array.capacitance(kit.area, kit.perimeter) * 1e15
        print(f"{array.name}: generator {drawn:.3f} fF, hand {hand_capacitance_ff(array):.3f} fF")
        assert drawn == pytest.approx(hand_capacitance_ff(array), rel=1e-9)


def test_values_file_is_generated(drawn_arrays, tmp_path):
    path = tmp_path / library.CAP_VALUES
    library.write_cap_values(path, ARRAYS)
    lines = path.read_text().splitlines()
    assert lines[0].startswith("* Generated by python -m sg13layout.library")
    params = dict(line.split()[1::2] for line in lines if line.startswith(".param"))
    assert sorted(params) == sorted(f"{array.name}_ff" for array in ARRAYS)
    for array in ARRAYS:
        assert float(params[f"{array.name}_ff"]) == pytest.approx(hand_capacitance_ff(array), rel=1e-6)


def test_bench_reads_the_hand_value(drawn_arrays, tmp_path):
    values = tmp_path / "build" / "primitives" / library.CAP_VALUES
    values.parent.mkdir(parents=True)
    library.write_cap_values(values, ARRAYS)
    figures = read_figures(run_ngspice(tmp_path / "run", bench_text(CAP_DECK, schematic_cells(ARRAYS), tmp_path)), CAP_FIGURES)
    for array in ARRAYS:
        size = array.name.removeprefix("cap_array_")
        measured, deviation = figures[f"cap_{size}_ff"], figures[f"dev_{size}_pct"]
        print(f"{array.name}: bench {measured:.3f} fF ({deviation:+.4f}%), hand {hand_capacitance_ff(array):.3f} fF")
        assert measured == pytest.approx(hand_capacitance_ff(array), rel=1e-3)
        assert abs(deviation) < 0.1


def test_wiring_shows_in_the_deviation(drawn_arrays, tmp_path):
    values = tmp_path / "build" / "primitives" / library.CAP_VALUES
    values.parent.mkdir(parents=True)
    library.write_cap_values(values, ARRAYS)

    # Hang 3% of the first array's value from PLUS to VSS, as wiring would
    first = ARRAYS[0]
    extra = 0.03 * hand_capacitance_ff(first)
    cells = schematic_cells(ARRAYS)
    cells[0] = cells[0].replace(".ends", f"CWIRE PLUS VSS {extra:.4f}f\n.ends")
    figures = read_figures(run_ngspice(tmp_path / "run", bench_text(CAP_DECK, cells, tmp_path)), CAP_FIGURES)
    deviation = figures[f"dev_{first.name.removeprefix('cap_array_')}_pct"]
    print(f"{first.name} with {extra:.2f} fF added: {deviation:+.3f}%")
    assert deviation == pytest.approx(3.0, abs=0.01)


def test_missing_values_file_fails_the_bench(tmp_path):
    with pytest.raises(RuntimeError) as refusal:
        run_ngspice(tmp_path, bench_text(CAP_DECK, schematic_cells(ARRAYS), tmp_path))
    print(str(refusal.value)[-300:])


def test_garbled_values_file_fails_the_bench(drawn_arrays, tmp_path):
    values = tmp_path / "build" / "primitives" / library.CAP_VALUES
    values.parent.mkdir(parents=True)
    library.write_cap_values(values, ARRAYS)
    values.write_text(values.read_text().replace("cap_array_3x3_u7_ff = ", "cap_array_3x3_u7_ff = fF"))
    with pytest.raises(RuntimeError) as refusal:
        run_ngspice(tmp_path / "run", bench_text(CAP_DECK, schematic_cells(ARRAYS), tmp_path))
    print(str(refusal.value)[-300:])


@pytest.mark.parametrize(
    "area, edge",
    [(0.0, 40e-18), (-1.5e-15, 40e-18), (1.5e-15, -1e-21), (math.nan, 40e-18), (1.5e-15, math.inf), ("1.5e-15", 40e-18)],
)
def test_bad_coefficients_refused(drawn_arrays, area, edge):
    with pytest.raises(ValueError) as refusal:
        ARRAYS[0].capacitance(area, edge)
    print(refusal.value)


def test_edge_of_zero_takes_the_plates_alone(drawn_arrays):
    array = ARRAYS[0]
    assert array.capacitance(1.5e-15, 0.0) == pytest.approx(array.rows * array.columns * 1.5e-15 * array.side**2, rel=1e-12)


def test_undrawn_array_refused():
    with pytest.raises(RuntimeError, match="draw the array first"):
        CapArray("cap_array_undrawn", 2, 2, 7.0).capacitance(1.5e-15, 40e-18)
