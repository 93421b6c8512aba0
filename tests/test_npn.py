# npn13G2 cells and their current-gain bench

import math
import re
import tomllib
from pathlib import Path

import gdstk
import pytest

from adiabatic import ngspice_output, resistance
from sg13layout import layers, library
from sg13layout.guard_ring import WIDTH
from sg13layout.npn import EMITTER_LENGTH, EMITTER_WIDTH, EMITTER_WINDOW, PORTS, Npn, via_row
from sg13layout.pcells import PCellLibrary

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "npn.sp"
CONFIG = ROOT / "signoff" / "primitives.toml"
CELLS = [cell for cell in library.CELLS if isinstance(cell, Npn)]
LIMIT = Npn("npn_nx10_limit", 10)
DEV_TRENCH = (76, 0)
COLLECTOR_CURRENT = 10e-6
VCE = 0.6


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("npn")
    return folder, library.build(folder, cells=CELLS + [LIMIT])


def top_boxes(made, layer):
    """Boxes drawn on a layer in the top cell alone, not in the PCell."""
    return [polygon.bounding_box() for polygon in made.cell.polygons if (polygon.layer, polygon.datatype) == layer]


def flat_boxes(made, layer):
    flat = made.cell.copy(f"{made.name}_flat").flatten()
    return [polygon.bounding_box() for polygon in flat.polygons if (polygon.layer, polygon.datatype) == layer]


def test_three_emitter_counts():
    counts = sorted(cell.emitters for cell in CELLS)
    print("emitter counts:", counts)
    assert len(set(counts)) >= 3


def test_signoff_lists_each_size():
    config = tomllib.loads(CONFIG.read_text())
    cells = {cell["name"]: cell for cell in config["cell"]}
    for npn in CELLS:
        print(f"{npn.name}: ports {cells[npn.name]['ports']}")
        assert npn.name in config["library"]["cells"]
        assert cells[npn.name]["ports"].split() == npn.netlist().ports
    assert {"name": "npn", "deck": "benches/npn.sp"} in config["bench"]


@pytest.mark.parametrize("npn", CELLS + [LIMIT], ids=lambda cell: cell.name)
def test_ports_and_netlist(built, npn):
    folder, made = built
    drawn = made[npn.name]
    assert drawn.netlist.ports == PORTS == ["C", "B", "E", "VSS"]
    assert {port.name: port.metal for port in drawn.ports} == {"C": "Metal2", "B": "Metal2", "E": "Metal2", "VSS": "Metal1"}

    # One device with the model's pin order and the PCell's emitter size
    [device] = drawn.netlist.devices
    assert (device.model, device.nets) == ("npn13G2", PORTS)
    assert device.params == {"Nx": npn.emitters, "le": "0.9u", "we": "0.07u"}
    text = (folder / "netlists" / f"{npn.name}.spice").read_text()
    print(text)
    assert f"XQ1 C B E VSS npn13G2 Nx={npn.emitters} le=0.9u we=0.07u\n" in text

    # Each emitter window as the netlist describes it
    windows = flat_boxes(drawn, EMITTER_WINDOW)
    assert len(windows) == npn.emitters
    for (x0, y0), (x1, y1) in windows:
        assert (x1 - x0, y1 - y0) == pytest.approx((EMITTER_WIDTH, EMITTER_LENGTH))


@pytest.mark.parametrize("npn", CELLS, ids=lambda cell: cell.name)
def test_ring_present(built, npn):
    drawn = built[1][npn.name]
    (x0, y0), (x1, y1) = drawn.bounding_box()

    # Find the ring's four Metal1 sides and their contacts in the top cell
    metal = top_boxes(drawn, layers.METAL1)
    actives = top_boxes(drawn, layers.ACTIV)
    assert len(metal) == 4 and len(actives) == 4
    (rx0, ry0), (rx1, ry1) = gdstk.Cell("ring").add(*[gdstk.rectangle(*box) for box in metal]).bounding_box()
    print(f"{npn.name}: ring ({rx0:.2f}, {ry0:.2f}) to ({rx1:.2f}, {ry1:.2f}), cell ({x0:.2f}, {y0:.2f}) to ({x1:.2f}, {y1:.2f})")
    contacts = top_boxes(drawn, layers.CONT)
    assert len(contacts) >= 20
    for (cx0, cy0), (cx1, cy1) in contacts:
        on_side = min(cx0 - rx0, cy0 - ry0, rx1 - cx1, ry1 - cy1)
        assert -1e-9 <= on_side <= WIDTH

    # Enclose every emitter and label the substrate on the ring alone
    for (ex0, ey0), (ex1, ey1) in flat_boxes(drawn, EMITTER_WINDOW):
        assert rx0 + WIDTH < ex0 and ex1 < rx1 - WIDTH and ry0 + WIDTH < ey0 and ey1 < ry1 - WIDTH
    vss = drawn.port("VSS").box
    assert vss == ((rx0, ry0), (rx1, ry0 + WIDTH))
    assert [label.text for label in drawn.cell.labels].count("VSS") == 1
    assert not flat_boxes(drawn, DEV_TRENCH)

    # Bring C up, B down and E right to the ring's outer edge
    assert drawn.port("C").box[1][1] == pytest.approx(ry1)
    assert drawn.port("B").box[0][1] == pytest.approx(ry0)
    assert drawn.port("E").box[1][0] == pytest.approx(rx1)


@pytest.mark.parametrize("emitters", [0, 11, -1, 2.0, "2", True, None])
def test_emitter_count_refused(emitters):
    with pytest.raises(ValueError, match="outside the npn13G2 PCell's range") as refusal:
        Npn("npn_bad", emitters)
    print(refusal.value)


def test_emitter_limits_accepted():
    for emitters in (1, 10):
        assert Npn(f"npn_nx{emitters}", emitters).emitters == emitters


class OneCell:
    """A PCell library that hands out one cell under every name."""

    def __init__(self, cell):
        self.only = cell

    def cell(self, name):
        return self.only


def test_wrong_pcell_refused(built):
    folder, _ = built
    pcells = PCellLibrary(folder / "pcells")
    for npn in CELLS:
        npn.request(pcells)
    pcells.build()
    two, four = CELLS[1], CELLS[2]
    assert (two.emitters, four.emitters) == (2, 4)

    # Refuse a variant with other emitter windows than the netlist's
    with pytest.raises(RuntimeError, match="draws 4 emitter windows, not 2") as refusal:
        two.draw(OneCell(pcells.cell(four.variant)))
    print(refusal.value)

    # Refuse a variant with no p+ frame
    bare = gdstk.Cell(two.variant)
    kept = [polygon.copy() for polygon in pcells.cell(two.variant).polygons if (polygon.layer, polygon.datatype) != layers.ACTIV]
    bare.add(*kept)
    with pytest.raises(RuntimeError, match="no Activ") as refusal:
        two.draw(OneCell(bare))
    print(refusal.value)


def test_thin_strap_refused_with_rounded_numbers():
    # A strap 10 nm under a Via1 with its enclosure, its top edge a float with a long tail
    strap = ((0.0, 0.1), (1.0, 0.1 + 0.2))
    with pytest.raises(ValueError, match="no Via1 fits") as refusal:
        via_row(gdstk.Cell("npn_thin"), strap, 0.5)
    print(refusal.value)
    assert "((0, 0.1), (1, 0.3))" in str(refusal.value)
    assert "0.30000000000000004" not in str(refusal.value)

    # Check that a strap at the least height takes its row of Via1
    least = layers.RULES["V1.a"] + 2 * layers.RULES["V1.c"]
    via_row(gdstk.Cell("npn_least"), ((0.0, 0.0), (1.0, least)), 0.5)


# Current gain, from the bench and from a second simulation


def read_betas(text):
    """Every 'beta = number' line in print order; a garbled, non-finite or non-positive value is refused."""
    found = ngspice_output.read_repeated(text, "beta")
    if any(value <= 0 for value in found):
        raise ValueError(f"beta is not a positive number: {found}")
    return found


def test_betas_read_strictly():
    assert read_betas("No. of Data Rows : 1\nbeta = 7.5e+02\nbeta = 7.3e+02\n") == [750.0, 730.0]
    for text in ("beta = garbled\n", "beta = \n", "beta = nan\n", "beta = -7.5e+02\n"):
        with pytest.raises(ValueError) as refusal:
            read_betas(text)
        print(refusal.value)
    assert read_betas("betas = 1\n") == []


def run_ngspice(folder, deck):
    """Run a deck in batch ngspice with one thread; a failed run or an error message fails."""
    print(f"running ngspice in {folder}", flush=True)
    return resistance.run_batch(folder, deck)


def bench_deck(netlists):
    """The bench with the typical HBT models and the given cell netlists put in after its title line."""
    title, rest = BENCH.read_text().split("\n", 1)
    includes = "".join(f".include {path}\n" for path in netlists)
    return f"{title}\n.lib cornerHBT.lib hbt_typ\n{includes}{rest}"


def plain_model_betas(folder, counts):
    """IC/IB of the bare model at VCE = 0.6 V, where a Gummel sweep crosses IC = 10 uA."""
    lines = ["Gummel sweep of the plain npn13G2 model", ".lib cornerHBT.lib hbt_typ", "vsupply supply 0 0.6"]
    lines.append("vb base 0 0.7")
    for nx in counts:
        lines += [
            f"xq{nx} c{nx} b{nx} 0 0 npn13G2 Nx={nx}",
            f"vcollector{nx} supply c{nx} 0",
            f"vbase{nx} base b{nx} 0",
        ]
    lines += [".control", "dc vb 0.6 0.85 0.2m"]
    for nx in counts:
        lines += [
            f"meas dc ib{nx} find i(vbase{nx}) when i(vcollector{nx})={COLLECTOR_CURRENT:g}",
            f"let gain{nx} = {COLLECTOR_CURRENT:g}/ib{nx}",
            f"print gain{nx}",
        ]
    lines += [".endc", ".end", ""]
    output = run_ngspice(folder, "\n".join(lines))
    gains = {}
    for nx in counts:
        match = re.search(rf"^gain{nx}\s*=\s*(\S+)\s*$", output, re.MULTILINE)
        assert match, f"the sweep printed no gain{nx}"
        gains[nx] = float(match.group(1))
    return gains


# Typical npn13G2 model card, per four emitters (the card scales each with Nx/4)
CARD = {"is": 4.81e-17, "nf": 1.018, "ibei": 1.9e-19, "nei": 1.066, "iben": 4.0e-16, "nen": 2.0, "ikf": 0.009,
        "ver": 5.3, "vef": 189.0, "pe": 0.92, "me": 0.12, "pc": 0.558, "mc": 0.12}


def depletion_charge(voltage, potential, grading):
    """Normalised depletion charge of a VBIC junction below its forward-bias knee."""
    return potential / (1 - grading) * (1 - (1 - voltage / potential) ** (1 - grading))


def hand_beta(nx, collector=COLLECTOR_CURRENT, vce=VCE, kelvin=300.15):
    """IC/IB of the VBIC card, with its Early and high-current terms, resistances and self-heating neglected."""
    thermal = 1.380649e-23 * kelvin / 1.602176634e-19
    scale = nx / 4
    vbe = 0.7
    for _ in range(50):
        q1 = 1 + depletion_charge(vbe, CARD["pe"], CARD["me"]) / CARD["ver"]
        q1 += depletion_charge(vbe - vce, CARD["pc"], CARD["mc"]) / CARD["vef"]
        q2 = collector * q1 / (CARD["ikf"] * scale)
        qb = q1 / 2 * (1 + math.sqrt(1 + 4 * q2 / q1**2))
        vbe = CARD["nf"] * thermal * math.log(collector * qb / (CARD["is"] * scale))
    base = CARD["ibei"] * scale * math.exp(vbe / (CARD["nei"] * thermal))
    base += CARD["iben"] * scale * math.exp(vbe / (CARD["nen"] * thermal))
    return collector / base


def test_hand_beta_range():
    for nx in (1, 4):
        beta = hand_beta(nx)
        print(f"hand beta Nx={nx}: {beta:.1f}")
        assert 300 < beta < 1000
    assert hand_beta(1) > hand_beta(4)


def test_bench_against_hand_and_plain_model(built, tmp_path):
    folder, _ = built
    netlists = [folder / "netlists" / f"{npn.name}.spice" for npn in CELLS]
    betas = read_betas(run_ngspice(tmp_path / "bench", bench_deck(netlists)))
    assert len(betas) == len(CELLS), f"the bench printed {len(betas)} betas for {len(CELLS)} sizes"
    plain = plain_model_betas(tmp_path / "plain", [npn.emitters for npn in CELLS])
    for npn, beta in zip(CELLS, betas):
        hand = hand_beta(npn.emitters)
        print(f"{npn.name}: bench {beta:.2f}, plain model sweep {plain[npn.emitters]:.2f}, hand {hand:.2f}")
        assert beta == pytest.approx(plain[npn.emitters], rel=0.001)
        assert beta == pytest.approx(hand, rel=0.005)


def test_bench_without_a_cell_fails(built, tmp_path):
    folder, _ = built
    netlists = [folder / "netlists" / f"{npn.name}.spice" for npn in CELLS[:-1]]
    with pytest.raises(RuntimeError) as refusal:
        run_ngspice(tmp_path, bench_deck(netlists))
    print(str(refusal.value)[:300])
