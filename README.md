# Husvel adiabatic line driver for IHP SG13G2

Husvel is one bit of a multistage adiabatic line driver on IHP SG13G2, together with the Python layout-primitive library that it is
drawn with and its on-chip power-clock source. The driver charges a heavily loaded on-chip net (a 2 pF cap_cmim bank) from a
four-phase sinusoidal power clock through transmission gates, and returns most of that charge to the clock when it falls. It follows
the three-stage driver of "Resonant charging" (Saas and Nossek).

## Getting started

You need the IHP SG13G2 kit under `$PDK_ROOT`, KLayout, Magic, Netgen, ngspice and the sign-off command `signoff` on your PATH. On a
fresh machine, these two commands do all of the set-up:

```
make signoff    # build every layout and netlist from source, then sign them off
make test       # run the unit tests
```

Both create the Python environment in `.venv` on first use. Built files go to `build/`, which is never committed.

`signoff` is a tool that this project needs and does not contain. It runs the kit's DRC deck, LVS, parasitic extraction and the
project's testbenches on the extracted netlists at every corner of the specification, and holds each figure against the locked
limits. Its last line decides: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the list of
open items in `signoff/pending`, which `make signoff` prints at the end.

## What is built

| Path | Contents |
|---|---|
| `src/sg13layout/` | layout primitives: kit PCell bridge, drawing helpers, guard ring, transmission-gate pair, capacitor array, common-centroid current mirror, npn13G2 cell |
| `src/adiabatic/` | SPICE reader, energy model, sizing, switch-resistance sweeps, rail symmetry check, wiring check of the CMOS nets and the rail pairs, active-inductor sizing, and the layout generators of the driver (stages, CMOS part, load bank, adiabatic_driver and driver_bit) and of the power clock |
| `cells/` | golden schematics of the driver and the power clock, with literal device sizes |
| `benches/` | ngspice testbenches, one deck each |
| `signoff/` | sign-off configurations, the locked limits and the open items |
| `tests/` | unit tests, with own inputs in `tests/cases/` and outside files in `tests/fixtures/` |
| `doc/` | design review, reports, the driver layout (`doc/driver_layout.rst`), the power clock (`doc/power_clock.rst`) and the primitive library's user guide (`doc/primitives.rst`) |

The layout targets are separate, so that you can rebuild one configuration alone:

| Target | Builds |
|---|---|
| `make primitives` | every size of every primitive into `build/primitives/` (GDS and generated netlists) |
| `make driver` | the driver's cells from `cells/` into `build/driver/`, up to driver_bit, and power_clock |
| `make layouts` | both |

## Sizing

The device widths of the three stages are written into `cells/` by the sizing, from an energy model and
sweeps of the kit devices. `doc/sizing.rst` describes both and gives the figures of the last run. You run it
again with:

```
.venv/bin/python -m adiabatic.resistance build/resistance
.venv/bin/python -m adiabatic.sizing build/resistance --write
```

## Studies outside CI

Four more configurations serve design work and are never run by CI. `signoff/crossings.toml` adds the
corner crossings of the operating range to the driver's configuration, `signoff/study.toml` holds study decks
such as the terminal currents of the last stage, and `signoff/cmos_study.toml` holds the timing bench of the
CMOS part (`cells/cmos.rst`). `signoff/clock_study.toml` holds the earlier power-clock tanks, which have no layout,
and the study benches of the power clock (`doc/power_clock.rst`). You run a bench of any of them with `signoff sim`, for example:

```
signoff sim signoff/crossings.toml stage3 --corner ff_hot_low,ff_cold_high,ss_bcs,ff_wcs --out build/crossings
signoff sim signoff/study.toml stage3_current --schematic --corner tt --out build/study_tt
```

Give each run that goes on in parallel a folder of its own with `--out`.

## Python packages

The package depends on gdstk, numpy, scipy and pytest from PyPI, installed by `make venv`. Device geometry comes from the kit's
SG13_dev PCells, which one batch KLayout run per build writes into the build folder.
