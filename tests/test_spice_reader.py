# SPICE reader and writer

from pathlib import Path

import pytest

from adiabatic.spice_reader import SpiceError, read, value
from sg13layout import spice
from sg13layout.cell import Netlist

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"


@pytest.mark.parametrize(
    "case, line, phrase",
    [
        ("garbled_line", 4, "garbled line"),
        ("outside_subckt", 2, "outside a .subckt"),
        ("unknown_command", 3, "unknown command .param"),
        ("no_model", 3, "XM1 has no model"),
        ("bad_parameter", 3, "bad parameter '='"),
        ("bad_value", 3, "bad parameter 'w=1uu'"),
        ("missing_ends", 2, ".subckt open has no .ends"),
        ("wrong_ends", 4, "does not close .subckt first"),
        ("unknown_device", 4, "unknown device model sg13_hv_nmosx"),
        ("m_factor", 3, "m=2"),
        ("m_subcircuit", 6, "M=4"),
        ("repeated_instance", 4, "instance XM1 appears twice"),
        ("pin_count", 3, "connects 3 nets, but sg13_lv_nmos has 4 pins"),
    ],
)
def test_refused(case, line, phrase):
    path = CASES / f"{case}.spice"
    with pytest.raises(SpiceError) as refusal:
        read(path)
    message = str(refusal.value)
    print(message)
    assert message.startswith(f"{path}:{line}: ")
    assert phrase in message


def test_continuation_lines():
    netlist = read(CASES / "continuation.spice")["continued"]
    assert netlist.ports == ["A", "Y", "VDD", "VSS"]
    assert [device.name for device in netlist.devices] == ["XMN", "XMP"]
    first = netlist.devices[0]
    assert first.model == "sg13_lv_nmos"
    assert first.nets == ["Y", "A", "VSS", "VSS"]
    assert first.params == {"w": "2u", "l": "0.13u", "ng": "2"}


def test_subcircuits_of_an_earlier_file():
    found = read(CASES / "leaf.spice", CASES / "hierarchy.spice")
    assert list(found) == ["inverter", "buffer"]
    assert [device.model for device in found["buffer"].devices] == ["inverter", "inverter"]
    assert found["buffer"].nets() == ["A", "Y", "VDD", "VSS", "MID"]

    # Check that a subcircuit defined later is not known yet
    with pytest.raises(SpiceError, match="unknown device model inverter"):
        read(CASES / "hierarchy.spice", CASES / "leaf.spice")


def test_stage3_golden_schematic():
    found = read(ROOT / "cells" / "stage3.spice")
    assert list(found) == ["stage3"]
    stage3 = found["stage3"]
    assert stage3.ports == ["PHI", "OT", "OF", "CT", "CF", "DT", "DF", "VDD", "VSS"]
    assert len(stage3.devices) == 6
    for device in stage3.devices:
        print(device)
        assert device.model in ("sg13_lv_nmos", "sg13_lv_pmos")
        assert len(device.nets) == 4


@pytest.mark.parametrize(
    "text, expected",
    [("4u", 4e-6), ("130n", 1.3e-7), ("0.13u", 1.3e-7), ("2", 2.0), ("1.5MEG", 1.5e6), ("2e-06", 2e-6), ("10f", 1e-14)],
)
def test_value(text, expected):
    assert value(text) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("text", ["", "u", "4uu", "4uF", "w", "1e", "{width}"])
def test_value_refused(text):
    with pytest.raises(ValueError, match="no SPICE number"):
        value(text)


def test_writer_round_trip(tmp_path):
    netlist = Netlist("roundtrip", ["A", "Y", "TOP", "BOT", "VDD", "VSS"])
    netlist.add("XMN", "sg13_lv_nmos", ["Y", "A", "VSS", "VSS"], w="2u", l="0.13u", ng=2)
    netlist.add("XMP", "sg13_lv_pmos", ["Y", "A", "VDD", "VDD"], w=4e-6, l=1.3e-7, ng=4)
    netlist.add("MN2", "sg13_lv_nmos", ["Y", "Y", "VSS", "VSS"], w="0.5u", l="0.13u", ng=1)
    netlist.add("XC", "cap_cmim", ["TOP", "BOT"], w="5u", l="5u")
    netlist.add("XQ", "npn13G2", ["VDD", "A", "Y", "VSS"], Nx=1)
    path = tmp_path / "roundtrip.spice"
    spice.write(path, netlist)
    print(path.read_text())

    found = read(path)
    assert list(found) == ["roundtrip"]
    back = found["roundtrip"]
    assert back.ports == netlist.ports
    assert len(back.devices) == len(netlist.devices)
    for written, device in zip(netlist.devices, back.devices):
        # Expect the X the writer puts before a name that lacks it
        expected = written.name if written.name[0] in "xX" else "X" + written.name
        assert device.name == expected
        assert device.model == written.model
        assert device.nets == written.nets
        assert device.params == {key: spice.format_value(text) for key, text in written.params.items()}
        for key, text in written.params.items():
            number = text if isinstance(text, (int, float)) else value(text)
            assert value(device.params[key]) == pytest.approx(number, rel=1e-6)


@pytest.mark.parametrize("key", ["m", "M"])
def test_writer_refuses_m(key):
    netlist = Netlist("multiplied", ["A", "VSS"])
    netlist.add("XM1", "sg13_lv_nmos", ["A", "A", "VSS", "VSS"], w="1u", l="0.13u", ng=1, **{key: 2})
    with pytest.raises(ValueError, match="XM1 carries m="):
        spice.subcircuit(netlist)


def test_writer_refuses_clashing_names():
    netlist = Netlist("clash", ["A", "VSS"])
    netlist.add("M1", "sg13_lv_nmos", ["A", "A", "VSS", "VSS"], w="1u", l="0.13u", ng=1)
    netlist.add("xm1", "sg13_lv_nmos", ["A", "A", "VSS", "VSS"], w="1u", l="0.13u", ng=1)
    with pytest.raises(ValueError, match="device xm1 is written as xm1 twice"):
        spice.subcircuit(netlist)
