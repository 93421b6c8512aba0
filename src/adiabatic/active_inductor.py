# Hara active inductor sizing

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from adiabatic.resistance import corner, run_ngspice

MODEL = "sg13_lv_nmos"
INSTANCE = "@n.xm1.nsg13_lv_nmos"
MIN_WIDTH_UM = 0.15
MIN_LENGTH_UM = 0.13
PHI3_LOAD = 2.05e-12
CLOCK = 10e6
STEP = 1e-3
CHECK_FREQUENCY = 1e6
OPERATING_POINT = ("ids", "gm", "cgs", "cgsol")
SECOND_METHOD = ("id_low", "id_high", "gate_imag")
FIGURE = re.compile(r"([A-Za-z_][A-Za-z0-9_]*) = (\S+)")


def positive(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be a finite positive number, not {value!r}")
    return float(value)


def require_inductive(gm, resistance):
    """Refuse a gate resistor that leaves g_m R at or below 1, where the input is no longer inductive."""
    gm = positive(gm, "g_m")
    resistance = positive(resistance, "R")
    if gm * resistance <= 1:
        raise ValueError(f"g_m R = {gm * resistance:.6g} must exceed 1 for a positive inductance")
    return gm * resistance


# Small-signal forms
#
# Section III.A of "On Chip LC Resonator Circuit Using an Active Inductor for Adiabatic Logic" prints
# eq. (11) and (12) with R (w C_gs)^2 in the denominator and an extra w in the numerator of L, which is
# not dimensionally an inductance. The forms below come from Z = (1 + s R C_gs) / (g_m + s C_gs) with
# C_gd, C_sb and g_o neglected, whose denominator is g_m^2 + (w C_gs)^2. R_s falls to 1/g_m only while
# g_m R (w C_gs / g_m)^2 << 1 as well as g_m R >> 1.


def impedance(gm, cgs, resistance, omega):
    positive(cgs, "C_gs")
    positive(omega, "omega")
    s = 1j * omega
    return (1 + s * resistance * cgs) / (gm + s * cgs)


def series_resistance(gm, cgs, resistance, omega):
    require_inductive(gm, resistance)
    return impedance(gm, cgs, resistance, omega).real


def inductance(gm, cgs, resistance, omega):
    require_inductive(gm, resistance)
    return impedance(gm, cgs, resistance, omega).imag / omega


def approximate_inductance(gm, cgs, resistance):
    require_inductive(gm, resistance)
    return positive(cgs, "C_gs") * resistance / gm


def approximate_series_resistance(gm):
    return 1 / positive(gm, "g_m")


# Tank sizing


def series_capacitance(first, second):
    first = positive(first, "C1")
    second = positive(second, "C2")
    return first * second / (first + second)


def tank_inductance(frequency, capacitance):
    omega = 2 * math.pi * positive(frequency, "frequency")
    return 1 / (omega**2 * positive(capacitance, "capacitance"))


def floating_tank_inductance(frequency, first, second):
    return tank_inductance(frequency, series_capacitance(first, second))


def approximate_resistance(wanted, gm, cgs):
    return positive(wanted, "L") * positive(gm, "g_m") / positive(cgs, "C_gs")


def exact_resistance(wanted, gm, cgs, omega):
    """The R at which the full form gives the wanted L, from C_gs (g_m R - 1) = L (g_m^2 + (w C_gs)^2)."""
    wanted = positive(wanted, "L")
    gm = positive(gm, "g_m")
    cgs = positive(cgs, "C_gs")
    omega = positive(omega, "omega")
    return (wanted * (gm**2 + (omega * cgs) ** 2) / cgs + 1) / gm


@dataclass(frozen=True)
class TankSizing:
    capacitance: float
    inductance: float
    resistance: float
    approximate_resistance: float
    series_resistance: float
    quality: float
    gm_r: float


def size_tank(gm, cgs, capacitance, frequency=CLOCK):
    """Size the gate resistor for the L that resonates with the capacitance that the inductor sees."""
    omega = 2 * math.pi * positive(frequency, "frequency")
    wanted = tank_inductance(frequency, capacitance)
    resistance = exact_resistance(wanted, gm, cgs, omega)
    gm_r = require_inductive(gm, resistance)
    rs = series_resistance(gm, cgs, resistance, omega)
    return TankSizing(
        capacitance=capacitance,
        inductance=inductance(gm, cgs, resistance, omega),
        resistance=resistance,
        approximate_resistance=approximate_resistance(wanted, gm, cgs),
        series_resistance=rs,
        quality=omega * wanted / rs,
        gm_r=gm_r,
    )


# Operating point


@dataclass(frozen=True)
class Device:
    width_um: float
    length_um: float
    vgs: float
    vds: float
    vsb: float = 0.0

    def __post_init__(self):
        positive(self.width_um, "W")
        positive(self.length_um, "L")
        if self.width_um < MIN_WIDTH_UM or self.length_um < MIN_LENGTH_UM:
            raise ValueError(f"W = {self.width_um} um, L = {self.length_um} um is below the kit's minimum device")
        for name in ("vgs", "vds", "vsb"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 <= value <= 1.5:
                raise ValueError(f"{name} = {value!r} V is outside 0 to 1.5 V")
        positive(self.vds, "V_DS")

    def netlist(self, gate):
        return f"""vdrain drain 0 {self.vds!r}
vgate gate 0 {gate}
vsource source 0 0
vbody body 0 {-self.vsb!r}
xm1 drain gate source body {MODEL} w={self.width_um!r}u l={self.length_um!r}u ng=1"""


@dataclass(frozen=True)
class OperatingPoint:
    ids: float
    gm: float
    cgs_intrinsic: float
    cgs_overlap: float

    @property
    def cgs(self):
        # The model's cgs leaves out the gate-source overlap, which the AC gate current shows
        return self.cgs_intrinsic + self.cgs_overlap


def header(device, where, purpose):
    return (
        f"{purpose} of {MODEL} W={device.width_um:g}u L={device.length_um:g}u at {where.name},"
        " generated by adiabatic.active_inductor\n"
        f".lib cornerMOSlv.lib mos_{where.process}\n"
        f".temp {where.temp!r}\n"
    )


def operating_point_deck(device, corner_name="tt"):
    where = corner(corner_name)
    names = " ".join(OPERATING_POINT)
    lets = "\n".join(f"let {name} = {INSTANCE}[{name}]" for name in OPERATING_POINT)
    return (
        header(device, where, "Operating point")
        + device.netlist(repr(device.vgs))
        + f"""
.control
set numdgt=12
op
{lets}
print {names} > op.txt
.endc
.end
"""
    )


def second_method_deck(device, corner_name="tt"):
    where = corner(corner_name)
    low, high = device.vgs - STEP, device.vgs + STEP

    # Tighten the solver, because the 2 mV difference is about 1% of the drain current and the default
    # reltol of 1e-3 moved g_m by 0.3%
    return (
        header(device, where, "Second method")
        + device.netlist(f"{device.vgs!r} ac 0")
        + f"""
.option reltol=1e-7 abstol=1e-15 vntol=1e-10
.control
set numdgt=12
dc vgate {low!r} {high!r} {2 * STEP!r}
let id_low = -i(vdrain)[0]
let id_high = -i(vdrain)[1]
print id_low id_high > check.txt
alter vsource ac = 1
ac lin 1 {CHECK_FREQUENCY!r} {CHECK_FREQUENCY!r}
let gate_imag = imag(i(vgate))
print gate_imag >> check.txt
.endc
.end
"""
    )


def parse_figures(lines, names, where):
    """Read "name = number" lines; every line must be one, and every name must appear exactly once."""
    figures = {}
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        match = FIGURE.fullmatch(line.strip())
        if not match:
            raise ValueError(f"{where}:{number}: unparsed line {line!r}")
        name, text = match.groups()
        if name not in names:
            raise ValueError(f"{where}:{number}: unexpected figure {name}")
        if name in figures:
            raise ValueError(f"{where}:{number}: figure {name} printed twice")
        try:
            value = float(text)
        except ValueError:
            raise ValueError(f"{where}:{number}: {text!r} is no number") from None
        if not math.isfinite(value):
            raise ValueError(f"{where}:{number}: {name} is not finite")
        figures[name] = value

    missing = [name for name in names if name not in figures]
    if missing:
        raise ValueError(f"{where}: figures not printed: {', '.join(missing)}")
    return figures


def operating_point_from(lines, where):
    figures = parse_figures(lines, OPERATING_POINT, where)
    for name in ("ids", "gm", "cgs"):
        if figures[name] <= 0:
            raise ValueError(f"{where}: {name} = {figures[name]} is not positive, so the device is not conducting")
    if figures["cgsol"] < 0:
        raise ValueError(f"{where}: negative overlap capacitance {figures['cgsol']}")
    return OperatingPoint(figures["ids"], figures["gm"], figures["cgs"], figures["cgsol"])


def read_operating_point(path):
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise ValueError(f"{path}: no operating-point file") from None
    return operating_point_from(lines, path)


def operating_point(device, corner_name, folder):
    lines = run_ngspice(folder, operating_point_deck(device, corner_name), "op.txt")
    return operating_point_from(lines, Path(folder) / "op.txt")


def second_method(device, corner_name, folder):
    """g_m from a 2 mV difference of the drain current, and C_gs from the gate current of an AC run."""
    lines = run_ngspice(folder, second_method_deck(device, corner_name), "check.txt")
    figures = parse_figures(lines, SECOND_METHOD, Path(folder) / "check.txt")
    gm = (figures["id_high"] - figures["id_low"]) / (2 * STEP)
    cgs = figures["gate_imag"] / (2 * math.pi * CHECK_FREQUENCY)
    if gm <= 0 or cgs <= 0:
        raise RuntimeError(f"the second method in {folder} gave g_m = {gm}, C_gs = {cgs}")
    return gm, cgs


# Command line


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m adiabatic.active_inductor")
    parser.add_argument("--width", type=float, default=10.0, help="W in um")
    parser.add_argument("--length", type=float, default=1.0, help="L in um")
    parser.add_argument("--vgs", type=float, default=0.6)
    parser.add_argument("--vds", type=float, help="V_DS, V_GS by default as in the Hara circuit")
    parser.add_argument("--vsb", type=float, default=0.0)
    parser.add_argument("--corner", default="tt", help="a corner of the limits file, for its process and temperature")
    parser.add_argument("--frequency", type=float, default=CLOCK)
    parser.add_argument("--load", type=float, default=PHI3_LOAD, help="tank capacitance in F")
    parser.add_argument("--check", action="store_true", help="also run the second method")
    parser.add_argument("--folder", type=Path, default=Path("build/active_inductor"))
    options = parser.parse_args(arguments)

    try:
        vds = options.vgs if options.vds is None else options.vds
        device = Device(options.width, options.length, options.vgs, vds, options.vsb)
        corner(options.corner)
        print(f"operating point of {MODEL} W={device.width_um:g}u L={device.length_um:g}u at {options.corner} ...", flush=True)
        point = operating_point(device, options.corner, options.folder / f"{options.corner}_op")
        print(
            f"V_GS {device.vgs:g} V, V_DS {device.vds:g} V, V_SB {device.vsb:g} V: I_D {point.ids * 1e6:.2f} uA,"
            f" g_m {point.gm * 1e3:.4f} mS, C_gs {point.cgs * 1e15:.3f} fF"
            f" ({point.cgs_intrinsic * 1e15:.3f} intrinsic + {point.cgs_overlap * 1e15:.3f} overlap)"
        )

        # Compare with the second method
        if options.check:
            gm, cgs = second_method(device, options.corner, options.folder / f"{options.corner}_check")
            print(
                f"second method: g_m {gm * 1e3:.4f} mS ({(gm / point.gm - 1) * 100:+.2f}%),"
                f" C_gs {cgs * 1e15:.3f} fF ({(cgs / point.cgs - 1) * 100:+.2f}%)"
            )

        # Size both tanks
        cases = [
            ("grounded", options.load),
            ("floating", series_capacitance(options.load, options.load)),
        ]
        print(f"tank at {options.frequency / 1e6:g} MHz, {options.load * 1e12:g} pF load")
        print(f"{'case':10s} {'C pF':>7s} {'L uH':>9s} {'R Mohm':>9s} {'R approx':>9s} {'R_s ohm':>9s} {'Q':>7s} {'g_m R':>9s}  g_m R > 1")
        for name, capacitance in cases:
            tank = size_tank(point.gm, point.cgs, capacitance, options.frequency)
            print(
                f"{name:10s} {tank.capacitance * 1e12:7.4f} {tank.inductance * 1e6:9.2f} {tank.resistance / 1e6:9.4f}"
                f" {tank.approximate_resistance / 1e6:9.4f} {tank.series_resistance:9.2f} {tank.quality:7.3f}"
                f" {tank.gm_r:9.1f}  {'yes' if tank.gm_r > 1 else 'no'}"
            )
    except (RuntimeError, ValueError, OSError) as error:
        print(f"active_inductor: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
