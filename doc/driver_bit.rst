Driver bit on the schematic
===========================

The driver bit is ``driver_bit`` (``cells/driver_bit.spice``): the driver ``adiabatic_driver`` with one load
bank of 2.00 pF on each output rail. The driver holds the CMOS control (``cells/cmos.rst``) and the three
adiabatic stages, each on its own phase. The whole bit is not laid out yet, so the specification's rows are
measured on its golden schematic, and each row stays open until the extracted layout meets it.

Ports
-----

======  =========  ===================================================================================
Port    Direction  Description
======  =========  ===================================================================================
D       input      data, captured on the rising edge of CLK
CLK     input      CMOS clock, rising 1.0 ns before the PHI1 minimum and falling 1.0 ns before the PHI3
                   minimum
PHI1-4  input      power-clock phases; PHI4 passes through so that bits abut
OUT     output     true rail, one sine pulse of VDD peak for each 1, valid from the second CLK period
OUTB    output     complement rail, one pulse for each 0
VDD     supply     CMOS supply and clamp body
VSS     supply     ground
======  =========  ===================================================================================

Stage k takes its charge gates from the stage before (the input flip-flop for stage 1) and its discharge
gates from the stage after (the register's R and RB for stage 3). Each load bank holds 16 cap_cmim units of
9.03 um in a ring of 20 dummies tied to VSS, 2.000 pF at the typical corner with a 20 fF strap estimate
(``python -m adiabatic.load_bank``).

Benches
-------

``benches/energy.sp``, ``benches/prbs.sp`` and ``benches/charge.sp`` are written by ``benches/make_decks.py``,
and ``benches/driver_post.py`` measures what each run leaves. The decks integrate each phase's charge and the
energy of all sources on the simulator's own time steps, because the CMOS edges are tens of ps long and
their current spikes would alias on a resampled grid. D changes a quarter period after each rising edge of
CLK, clear of the falling edges. The driver's configuration shunts every node by 1 Tohm and sets the least
breakpoint interval to 0.1 ps, without which the operating point failed at ss_cold and the transient stalled
at ss and 50 MHz.

At tt and 10 MHz the energy deck simulates 4.36 us, the PRBS deck 6.76 us and the charge deck 4.66 us.
One run of each on one core took 77, 113 and 88 s, with other runs sharing the machine.

Results on the schematic
------------------------

These figures come from ``signoff run signoff/driver.toml`` in the CI run at the commit that added this page's
benches, on the golden schematic at every corner.

==================================  ============  ============  ============  ============  ==========
Row                                 tt            ss            ss_cold       ff            Limit
==================================  ============  ============  ============  ============  ==========
energy_ratio (10 MHz)               0.119         0.153         0.200         0.134         0.30
logic1_peak                         0.9999        0.9997        0.9998        0.9999        0.95 min
logic0_level, 10 MHz (mV)           8.0           6.7           6.1           12.9          60
logic0_level_1mhz (mV)              7.7           6.7           6.3           43.5          60
logic0_level_50mhz (mV)             9.4           20.3          8.4           13.4          60
prbs_errors, 1 to 50 MHz            0             0             0             0             0
phase_charge_spread (%)             2.57          2.16          2.57          4.14          5
energy_ratio at 1 / 50 MHz          0.090/0.234   0.099/0.366   0.101/0.419   0.287/0.172   stretch
==================================  ============  ============  ============  ============  ==========

Over 30 mismatch samples the energy ratio at tt reads 0.117 to 0.120, the logic-0 level at tt 7.8 to 8.3 mV,
and the logic-0 level at ff and 1 MHz 42.4 to 48.3 mV. That last margin of 11.8 mV is short of the 15 mV
that the sizing aims at, because the sizing's level model holds the last stage alone, and in the bit the
stage-2 discharge gates and the CMOS part add to the idle rail.

The energy ratio is 0.12 at tt against the sizing's prediction of 0.081, because the CMOS part draws about
236 fJ a period at tt (8.2% of C V^2, ``cells/cmos.rst``) where the sizing took 3%.
