Sizing of the driver stages
===========================

The widths of the three adiabatic stages come from an energy model in ``src/adiabatic/energy.py`` and a
search in ``src/adiabatic/sizing.py``, which writes them into the golden schematics ``cells/stage1.spice`` to
``cells/stage3.spice``. You repeat the sizing with two commands:

.. code-block:: none

   .venv/bin/python -m adiabatic.resistance build/resistance
   .venv/bin/python -m adiabatic.sizing build/resistance --write

The first runs batch ngspice on the kit models at each corner of the specification and writes the tables
that the second reads. Both print their figures, and the second prints what it chose before it writes.

Energy model
------------

A rail of capacitance C that follows the phase PHI = (V/2)(1 - cos theta) through a switch of resistance R
loses (pi^2/8)(R C/Tr) C V^2 on each half-period Tr = T/2. A linear ramp would lose (R C/Tr) C V^2, so pi^2/8
is the correction for the sine. The switch of a stage is its charge nMOS, discharge nMOS and clamp pMOS in
parallel, each looked up in a table of R W against its channel and gate voltage, so R varies along the
cycle. The gate of the charge nMOS follows the stage before ((V/2)(1 + sin theta), or VDD from the input
flip-flop for stage 1), the gate of the discharge nMOS follows the stage after ((V/2)(1 - sin theta), or VDD
from the register for stage 3), and the clamp's gate is the idle rail at 0 V.

At ss_cold the nMOS devices are off near mid-swing and R C passes a fifth of Tr, where a rail no longer follows
its phase. The sizing therefore integrates C dv/dt = (PHI - v)/R over the cycle instead of using the
closed form (``energy.lagging_rail``), which is exact for each step of a piecewise-constant source and also
gives the rail's swing. The closed form stays in ``energy.rail_loss`` for the comparisons below.

The load of a rail is the gates that it drives (the charge nMOS of the next stage, the discharge nMOS of the
stage before, and the clamp and holder of its own other rail), a wiring estimate (15 fF on stages 1 and 2,
60 fF on stage 3) and, on stage 3, the 2 pF bank. One bit period of a run of ones adds the reset of the idle
stage-3 discharge gate, C V^2, and alternating bits add the data changes of both stage-3 discharge gates and
both stage-1 charge gates. The flip-flops, clock inverters, reset pulse and buffer are an estimate of 60 fF
charged once a period, about 3% of C V^2, until the CMOS part exists. The leakage of the idle rail's three
devices is taken with the full supply across them for the whole period, an upper bound. The ratio is the
larger of the two patterns over C V^2 with C = 2 pF.

Device data
-----------

``python -m adiabatic.resistance`` sweeps a 1 um, L = 0.13 um finger of each kind at each corner, with 10 mV
across the channel, over a 20 mV grid of channel and gate voltage (body at VSS for the nMOS, at VDD or at
the channel for the pMOS). It also integrates the gate charge of a full gate swing and measures the off
current with the full supply across the device. The run takes about 5 s for all four corners.

========  ====================  ====================  ==================  ================  ================
Corner    nMOS R W at 0.1 V     nMOS R W at 0.6 V     Gate, nMOS / pMOS   Off current,      Off current,
          (ohm um)              (ohm um)              (fF/um)             nMOS (nA/um)      pMOS (nA/um)
========  ====================  ====================  ==================  ================  ================
tt        840                   11957                 1.686 / 1.427       0.026             0.046
ss        1360                  98900                 1.580 / 1.340       0.176             0.390
ss_cold   1181                  3487072               1.587 / 1.332       0.000             0.000
ff        836                   2640                  1.787 / 1.516       7.118             15.084
========  ====================  ====================  ==================  ================  ================

A 1 um finger is 7 to 19% more resistive per um than the drawn 2 um fingers of the nMOS near mid-swing,
so the tables lean to the safe side there. A single operating point of the ff nMOS with 1.32 V across it
gave 7.12 nA/um, the value in the table. The 10 mV table gives 0.43 nA/um at the same point, because it
leaves out the barrier lowering of a full drain voltage.

Width sweeps of the last stage
------------------------------

The logic-0 level is not in the energy model. It comes from width sweeps of the stage-3 bench on the
schematic, one device pair at a time with the others at 1 um (charge), 8 um (discharge) and 12 um (clamp),
made with ``benches/stage3_sweep.py`` and kept in ``doc/sizing/``. For example:

.. code-block:: none

   .venv/bin/python benches/stage3_sweep.py clamp 8 12 16 20 24 --out build/sweep_clamp --jobs 2

The sizing adds up the change of each pair from the base design. ``ratio`` here counts PHI3 alone.

Clamp pMOS:

==========  ========  =============  ========  ================  =================  =================  =================
Width (um)  ratio tt  ratio ss_cold  ratio ff  zero_mv ff 1 MHz  zero_mv ff 10 MHz  zero_mv ff 50 MHz  zero_mv tt 10 MHz
==========  ========  =============  ========  ================  =================  =================  =================
8           0.0419    0.1200         0.0249    38.1              9.0                8.8                4.3
12          0.0335    0.1038         0.0209    40.9              11.3               11.0               7.7
16          0.0289    0.0944         0.0189    44.0              15.6               15.0               11.2
20          0.0260    0.0882         0.0176    51.3              19.8               19.0               14.6
24          0.0239    0.0837         0.0169    59.5              24.1               23.0               17.9
==========  ========  =============  ========  ================  =================  =================  =================

Discharge nMOS:

==========  ========  =============  ========  ================  =================  =================  =================
Width (um)  ratio tt  ratio ss_cold  ratio ff  zero_mv ff 1 MHz  zero_mv ff 10 MHz  zero_mv ff 50 MHz  zero_mv tt 10 MHz
==========  ========  =============  ========  ================  =================  =================  =================
4           0.0449    0.1298         0.0270    39.6              12.7               15.9               9.2
8           0.0335    0.1038         0.0209    40.9              11.3               11.0               7.7
12          0.0287    0.0917         0.0185    42.9              10.1               9.9                6.3
16          0.0258    0.0841         0.0173    44.9              10.9               10.7               5.0
24          0.0226    0.0749         0.0164    49.0              12.5               11.9               2.7
==========  ========  =============  ========  ================  =================  =================  =================

Charge nMOS (fingers of 1 um):

==========  ========  =============  ========  ================  =================  =================  =================
Width (um)  ratio tt  ratio ss_cold  ratio ff  zero_mv ff 1 MHz  zero_mv ff 10 MHz  zero_mv ff 50 MHz  zero_mv tt 10 MHz
==========  ========  =============  ========  ================  =================  =================  =================
1           0.0335    0.1038         0.0209    40.9              11.3               11.0               7.7
2           0.0334    0.1031         0.0212    47.4              12.2               11.0               7.7
3           0.0333    0.1025         0.0216    52.0              15.7               11.1               7.7
==========  ========  =============  ========  ================  =================  =================  =================

A wider clamp lowers the loss above mid-swing and a wider discharge nMOS the loss below it, but both lift
the idle rail at ff and 1 MHz, the clamp through its gate coupling and both through their leakage. A wider
charge nMOS saves almost nothing and lifts the idle rail by 5 to 6.5 mV per um at ff and 1 MHz, at a data change.

Bounds
------

The search keeps every bound below and takes the sizing with the least energy ratio at the worst of tt, ss
and ss_cold.

==========================  =====================================================================================
Bound                       Value and source
==========================  =====================================================================================
Area                        20000 um2 from the specification's driver_area row, for the three stages and a
                            3000 um2 estimate of the CMOS part; the stage areas come from the layout generator's
                            rules and fall within 6% of the drawn cells
Clamp width                 24 um, where the clamp sweep reaches 60 mV at ff and 1 MHz
Logic-0 level at ff         41.5 mV at 1, 10 and 50 MHz: 60 mV from the specification, less 15 mV for the 30
                            mismatch samples of logic0_level_1mhz_mismatch and 3.5 mV for the extraction
Logic-1 swing               0.95 of VDD at tt, ss and ss_cold in the lagging-rail model
==========================  =====================================================================================

The extraction allowance comes from the first sizing, which chose a 12 um discharge nMOS and a 14 um clamp
with a 45 mV bound. Its schematic reached 44.4 mV at ff and 1 MHz and its extracted layout 47.8 mV, because
more fingers put more PHI columns beside the rail's columns (``signoff sim signoff/driver.toml stage3``
with and without ``--schematic`` at ff). That left 12 mV for mismatch, so the bound was lowered.

Result
------

The search tried 3168 sizings. The stage-3 sizes equal those of the first hand calculation, which sit on the
logic-0 bound (40.9 mV against 41.5 mV).

=======  ====================  =====================  ====================  ==================
Stage    Charge nMOS           Discharge nMOS         Clamp pMOS            Holder nMOS
=======  ====================  =====================  ====================  ==================
1        1 um, 1 finger        1 um, 1 finger         2 um, 1 finger        1 um, 1 finger
2        1 um, 1 finger        1 um, 1 finger         2 um, 1 finger        1 um, 1 finger
3        1 um, 1 finger        8 um, 4 fingers        12 um, 6 fingers      none
=======  ====================  =====================  ====================  ==================

Predicted energy per bit period over C V^2 at 10 MHz, from the same run:

========  =========  =========  =========  =========  =========  ===========  ===========
Corner    Stage 1    Stage 2    Stage 3    Leakage    CMOS       Ones         Alternating
========  =========  =========  =========  =========  =========  ===========  ===========
tt        0.0000     0.0000     0.0361     0.0000     0.0300     0.0730       0.0806
ss        0.0000     0.0001     0.0644     0.0004     0.0300     0.1012       0.1083
ss_cold   0.0001     0.0002     0.1097     0.0000     0.0300     0.1464       0.1535
ff        0.0000     0.0000     0.0193     0.0126     0.0300     0.0691       0.0771
========  =========  =========  =========  =========  =========  ===========  ===========

The worst case, 0.154 at ss_cold, leaves about half of the specification's 0.30 for the CMOS part, whose
share is only estimated here. The area estimate is 4116 um2, and the clamp is 12 um against its 24 um
bound.

Model against simulation
------------------------

An ideal 1 kohm and 2 pF driven by a 1.2 V sine at 10 MHz (``benches/rc_sine.sp``, plain ngspice) lost
2.7983e-13 J per cycle. The closed form gives 2.8424e-13 J (+1.55%, the rail's lag, which it neglects) and
the lagging-rail model 2.7983e-13 J (+0.001%). At 20 kohm, where the rail swings only 37% of V, the
lagging-rail model is 0.23% under the transient. ``tests/test_energy.py`` repeats both.

Against the schematic transients of the width sweeps, the stage-3 term of the model (with the bench's
2 pF and no wiring) lies within +1.6% and -1.2% at tt for all 13 points and within +2.5% and -0.7% at
ss_cold. At ff it lies 8 to 29% under the bench, because the bench also counts the leakage into the idle
rail and its reset, which the model books as a separate term. ``tests/test_sizing.py`` repeats the tt
comparison with fresh tables.

Against the drawn stage 3 after rc extraction at tt, the model's stage-3 term with its wiring estimate is
0.0361 and the stage-3 bench gives 0.0358 (``signoff sim signoff/driver.toml stage3``), 0.8% apart.
