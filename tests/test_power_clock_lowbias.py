# Low-bias power-clock tanks

import re
import tomllib
from pathlib import Path

import pytest

from test_power_clock_topup import subcircuits

ROOT = Path(__file__).resolve().parents[1]
CELL = ROOT / "cells" / "power_clock_lowbias.spice"
TOPUP = ROOT / "cells" / "power_clock_topup.spice"
GATES = ROOT / "cells" / "cmos_gates.spice"
BENCH = ROOT / "benches" / "clock_lowbias.sp"
KIT = {"sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "rhigh": 3, "rppd": 3, "cap_cmim": 2}
VDD = 1.2
MIDLINE = 0.6

# rhigh at w=0.5u from a tt op run of 6 and 100 um pieces, R = 3238 ohm/um x l + 320 ohm
RHIGH_PER_UM = 3238
RHIGH_ENDS = 320

# Gate resistor and V_GS from active_inductor at W=160u L=2u, V_DS 0.6 V, tt
SIZING = {25: (104.9e3, 0.132), 50: (124.1e3, 0.162), 100: (152.4e3, 0.197), 200: (196.7e3, 0.241)}


def rhigh(parameters):
    values = dict(word.lower().split("=") for word in parameters)
    assert values["w"] == "0.5u", f"rhigh of width {values['w']}"
    return RHIGH_PER_UM * float(values["l"].rstrip("u")) + RHIGH_ENDS


def divider(lines):
    """The gate divider of XMH, as (Thevenin resistance, open-circuit voltage)."""
    parts = {instance: parameters for instance, _, model, parameters in lines if model == "rhigh"}
    top, bottom = rhigh(parts["XRT"]), rhigh(parts["XRB"])
    return top * bottom / (top + bottom), VDD * bottom / (top + bottom)


def bench_cells(text):
    """The cell that each branch of the bench places, by bias in uA."""
    found = {}
    for bias, cell in re.findall(r"^\.(?:if|elseif) \(bias == (\d+)\)\n\S+ phi3 clk vdd 0 (\S+)$", text, re.MULTILINE):
        if int(bias) in found:
            raise ValueError(f"bias {bias} has two branches")
        found[int(bias)] = cell
    return found


def test_cells_use_kit_devices_and_own_gates_only():
    own = subcircuits(CELL.read_text())
    known = {**subcircuits(GATES.read_text()), **subcircuits(TOPUP.read_text())}
    assert sorted(own) == [f"power_clock_lowbias{bias}" for bias in (100, 200, 25, 50)]
    for name, (ports, lines) in own.items():
        print(f"{name}: {len(lines)} instances")
        assert ports == ["PHI", "CLK", "VDD", "VSS"]
        for instance, nets, model, parameters in lines:
            assert instance.upper().startswith("X"), f"{name}.{instance} is an ideal element"
            assert not any(word.lower().startswith("m=") for word in parameters), f"{name}.{instance} has m="
            if model in KIT:
                assert len(nets) == KIT[model], f"{name}.{instance} has {len(nets)} pins"
            else:
                assert model in known, f"{name}.{instance} uses {model}"
                assert len(nets) == len(known[model][0]), f"{name}.{instance} has {len(nets)} pins"


def test_gate_divider_matches_the_sizing():
    own = subcircuits(CELL.read_text())
    for bias, (resistance, vgs) in SIZING.items():
        thevenin, voltage = divider(own[f"power_clock_lowbias{bias}"][1])
        print(f"{bias} uA: {thevenin / 1e3:.1f} kohm against {resistance / 1e3:.1f}, gate {voltage:.3f} V against {MIDLINE + vgs:.3f}")
        assert thevenin == pytest.approx(resistance, rel=0.02)
        assert voltage == pytest.approx(MIDLINE + vgs, abs=0.005)


def test_hand_divider():
    thevenin, voltage = divider([("XRT", [], "rhigh", ["w=0.5u", "l=100u"]), ("XRB", [], "rhigh", ["w=0.5u", "l=100u"])])
    assert thevenin == pytest.approx(162.06e3)
    assert voltage == pytest.approx(0.6)


def test_wrong_width_is_refused():
    with pytest.raises(AssertionError, match="width"):
        rhigh(["w=1u", "l=10u"])


def test_sink_mirrors_scale_with_the_bias():
    own = subcircuits(CELL.read_text())
    for bias in SIZING:
        lines = own[f"power_clock_lowbias{bias}"][1]
        sink = next(parameters for instance, _, _, parameters in lines if instance == "XMS")
        reference = next(parameters for instance, _, _, parameters in lines if instance == "XMB")
        ratio = float(sink[0].split("=")[1].rstrip("u")) / float(reference[0].split("=")[1].rstrip("u"))
        print(f"{bias} uA: sink {ratio:g} times the reference")
        assert ratio == bias / 2.5


def test_bench_places_each_cell():
    with open(ROOT / "signoff" / "clock_study.toml", "rb") as handle:
        configuration = tomllib.load(handle)
    names = {cell["name"] for cell in configuration["cell"]}
    placed = bench_cells(BENCH.read_text())
    print(placed)
    assert placed == {0: "clock_window", **{bias: f"power_clock_lowbias{bias}" for bias in SIZING}}
    assert set(placed.values()) <= names
    assert set(placed.values()) <= set(configuration["library"]["cells"])
    assert "clock_lowbias" in {bench["name"] for bench in configuration["bench"]}


def test_bench_reader_refuses_a_repeated_branch():
    with pytest.raises(ValueError, match="two branches"):
        bench_cells(".if (bias == 25)\nxdut phi3 clk vdd 0 a\n.elseif (bias == 25)\nxdut phi3 clk vdd 0 b\n")
    assert bench_cells("xdut phi3 clk vdd 0 power_clock_topup\n") == {}


def test_reader_takes_the_cells():
    from adiabatic import spice_reader

    netlists = spice_reader.read(GATES, TOPUP, CELL)
    for bias in SIZING:
        netlist = netlists[f"power_clock_lowbias{bias}"]
        print(bias, sorted({device.model for device in netlist.devices}))
        assert netlist.ports == ["PHI", "CLK", "VDD", "VSS"]
