Driver layout
=============

The layout of the driver bit is generated from the golden schematics in ``cells/`` by ``make driver``
(``python -m adiabatic.build build/driver``). Every cell is drawn from the kit's device PCells and gdstk
shapes, so every shape comes from a generator. A change of size or wiring in a schematic therefore reaches the layout
on the next build.

.. image:: adiabatic_driver.png

.. image:: driver_bit.png

The pictures are written by ``doc/render_layout.py`` from the GDS of ``make driver``. The upper one shows
adiabatic_driver, the lower one driver_bit with its two load banks. The picture under the heading CMOS part shows
cmos_control alone.

Cells
-----

=================  ===================================================  ==========  =========
Cell               Contents                                             Size (um)   Area (um2)
=================  ===================================================  ==========  =========
cmos_control       74 devices of the CMOS part in one row of gates       46 x 8      367
stage1, stage2     8 devices of a held stage in a p+ and an n+ ring      24 x 16     389
stage3             6 devices of the last stage                           25 x 16     402
load_bank          16 cap_cmim units of 9.03 um in a ring of 20 dummies  70 x 68     4758
adiabatic_driver   the CMOS part, stages 1 to 3, tracks and rails        127 x 50    6295
driver_bit         adiabatic_driver with a load bank on OUT and OUTB     143 x 125   17925
=================  ===================================================  ==========  =========

The areas are those of ``signoff run signoff/driver.toml --only drc,lvs,pex``. The area row of the
specification counts adiabatic_driver alone.

CMOS part
---------

.. image:: cmos_control.png

The schematic of the CMOS part is hierarchical (flip-flops, gates and inverters of ``cells/cmos_gates.spice``).
The generator flattens it, prefixing each device and each inner net with its instance path, and draws it as one
row of gates, as a standard-cell row is drawn. The VSS rail runs along the bottom on Metal1 over a p+ tap, and the
VDD rail along the top on Metal1 over an n+ tap in the well. Each gate's nMOS stands under its pMOS on one gate
line. Where both devices take the same gate net, their gates are joined on GatPoly across the gap between the two
device rows, with one contact. The sources on a rail run straight into it on Metal1, and a NOR2's two columns share
their inner strips through Metal1 bars at the device level.

The other nets leave the devices on vertical Metal1 lines into the gap, and Metal2 tracks in the gap join the lines
of each net. Each net has one track segment from its first to its last line, and the segments are packed into rows
left edge first (32 nets share 8 rows). A transmission gate's two gates take different clocks, so each has its own
contact outside the gate's two lines. Neighbouring transmission gates are ordered so that the pMOS gate of one and
the nMOS gate of the next take the same clock, and those two contacts share one line. Each port ends on a Metal3
pad over its track, where the top cell lands a Metal4 riser: Q and QB at the left end, toward stage 1, R, RB and
the rails at the right end, toward stage 3, and D and CLK over their own gates.

The placement is written in ``src/adiabatic/cmos_layout.py`` and follows the signal. From the left, the input
flip-flop's output buffers come first, then its latches and its four transmission gates, then the two clock
inverters, then the register's transmission gates, latches and buffers, the reset pulse chain, the two merge NOR2
gates and the start inverters, and last the R and RB drivers. The clock nets therefore reach only the eight
transmission gates that gather round the clock inverters. The generator refuses a schematic whose gates differ from
the placement, so a new gate must be placed by hand.

Stages
------

Stages 1 to 3 are drawn by the stage generator described in ``cells/stage3.rst``. Each stage has its nMOS
devices in a p+ ring and its clamp pMOS devices in an n+ ring, with one Metal3 track per net over both rings.
The tracks run VSS, DT, CT, OT, PHI, OF, CF, DF and VDD from the bottom, a mirror about PHI, so that the two
rails of each pair see alike neighbours and carry equal wiring.

adiabatic_driver
----------------

The cells sit in a row in the order stage 1, CMOS part, stage 3, stage 2, so that Q and QB reach stage 1 and R and
RB reach stage 3 next door. Their tops lie on one line, so that the risers of the short CMOS row stay short. These nets switch with the data, and R or RB with every period, so their wiring
capacitance is paid from VDD. Above the cells lie the local tracks on
Metal3 (D, CLK, Q, QB, R, RB and the outputs of each stage), packed in rows like those of the CMOS part, and
above those the six rails PHI1 to PHI4, VDD and VSS. Each rail is 2 um wide, runs across the full width of the
cell, and is drawn on Metal3 and Metal4 tied by a Via3 array, so that bits placed side by side join their rails.
PHI4 reaches no device of the bit and passes through. The two rails of each pair (Q and QB, R and RB, the
outputs of each stage) share one span and lie in neighbouring rows, and the local tracks are spaced 1 um
apart. A difference of a few fF between the two rails of a stage changes the charge that its phase draws
with the data, which the charge-spread row limits to 5%.

Each port of each cell rises on Metal4 from its track. A riser to a local net lands on that net's track. A riser
to a rail changes to Metal2 in a transfer row under the rails, because the rails fill Metal3 and Metal4, and
lands on its rail through Via2 cuts. Risers on the nets that carry the load current (PHI1 to PHI3 and the
stage outputs) are 0.8 um wide, the others 0.3 um.

OUT and OUTB leave their local tracks on 1 um Metal4 drops over the last stage and end at the bottom edge of the
cell, where driver_bit meets them.

driver_bit
----------

The two load banks hang side by side under adiabatic_driver. The left output (OUT) feeds the left bank on the upper
of two Metal4 jogs and OUTB the right bank on the lower one, so that the straps never cross. Each bank's VSS pad is
tied to the VSS rail by a 2 um Metal5 strap, which crosses the driver above everything that it uses.

The load bank is the capacitor-array primitive of ``src/sg13layout/cap_array.py`` at the unit size that
``python -m adiabatic.load_bank`` chooses. The active top plates are joined on TopMetal1 and leave through a gap in
the top dummy row to the RAIL pad, and every bottom plate and both plates of every dummy sit on the VSS sheet of
Metal5. The extracted bank reads 2018.8 fF from RAIL to VSS at tt (an ngspice AC run at 10 MHz on the netlist of
``signoff run`` with ``parasitics = "rc"``), 0.94% above 2.00 pF. The wiring adds 38.7 fF, against the 20 fF that
the generator allows for the strap.

Wiring of the CMOS nets
-----------------------

``python -m adiabatic.wiring NETLIST --cell cmos_control`` sums the wiring capacitance of each CMOS net of an
extracted netlist, with every coupling capacitor counted on both of its nets, and holds the nets against the
budgets of the architecture. The sign-off runs it on the extracted cmos_control and adiabatic_driver as stretch
rows. The table gives the 15 largest nets of the extracted cmos_control before and after the CMOS part was drawn
as a row of gates. The figures before come from the layout of commit 2d7518a and those after from the sign-off
run of commit 83db12b.

=====  ==============  ==========  ==============  ==========
Rank   Before          fF          After           fF
=====  ==============  ==========  ==============  ==========
1      CLKB            34.65       CLKD            11.37
2      CLKD            29.17       CLKB            11.05
3      CLK             27.51       Q               7.66
4      XINPUT_S        20.61       CLK             7.13
5      XREGISTER_S     19.87       XREGISTER_S     7.12
6      PULSE           19.50       XINPUT_S        6.70
7      Q               16.01       XINPUT_M        6.11
8      XINPUT_M        15.43       XREGISTER_M     6.00
9      XREGISTER_M     15.03       XINPUT_MF       5.53
10     XREGISTER_SB    13.51       XINPUT_MB       5.47
11     RQ              13.35       XREGISTER_MF    5.31
12     RQB             12.69       RQB             5.24
13     XINPUT_SB       12.46       RQ              5.12
14     XREGISTER_MB    12.12       XREGISTER_SF    4.96
15     QB              11.34       PULSE           4.18
\      total, 35 nets  424.42      total, 35 nets  142.93
=====  ==============  ==========  ==============  ==========

Every budget is still missed, though by far less: CLKB and CLKD carry 11 fF against 8 fF, PULSE 4.2 fF against
3 fF, and the 35 nets 142.9 fF against 120 fF. In adiabatic_driver the CMOS nets total 210.8 fF, and R and RB
reach about 18 fF, because the Metal3 gate tracks of stage 3 run the full width of the stage. Tracks at a
pitch of 0.5 and 0.6 um instead of 0.41 um raised CLKB from 11.05 to 11.75 and 12.80 fF (one extraction each,
outside the sign-off), which points to the contact lines and the length of the row of transmission gates
rather than the neighbouring tracks.

Wiring of the rail pairs
------------------------

Each stage draws charge from its phase into exactly one rail of its pair in every period, so any difference between
the wiring of the two rails shows up as a charge that depends on the data. The same command therefore sums the wiring
of both rails of each pair, with coupling counted on both nets as above, and holds the difference against 0.5 fF.
The pairs are named as in each cell:

================  ==============================================================================
Cell              Pairs
================  ==============================================================================
stage1 to stage3  OT/OF, CT/CF, DT/DF
cmos_control      Q/QB, R/RB
adiabatic_driver  OT1/OF1, OT2/OF2, OUT/OUTB, Q/QB, R/RB
driver_bit        those of adiabatic_driver, with the prefix XDRIVER_ on every net but OUT and OUTB
================  ==============================================================================

The command prints each pair with the first rail minus the second, the verdict and ``pair_worst_diff_ff``. A rail
can also couple unequally to the two rails of another pair, which makes its charge depend on a second bit. For every
rail and every other pair the check takes the coupling to the first rail minus that to the second, lists the five
largest and prints the largest size as ``pair_worst_cross_ff``. The specification sets no budget for it. Add
``--pairs-detail`` to list the coupling of both rails of each pair to every other net, side by side. A stage holds
no CMOS part, so only the pair figures are printed for it. A rail that is absent from the netlist stops the command
with an error and no figures.

The table gives the figures of the layout of commit 836d17c, extracted with ``signoff extract
signoff/driver.toml CELL`` and read with ``python -m adiabatic.wiring build/extracted/CELL.spice``. These runs are
not part of the sign-off, which has no rows for the pairs yet.

================  =======================  ==========  ===============================  ==========
Cell              Worst pair               fF          Worst cross                      fF
================  =======================  ==========  ===============================  ==========
stage1, stage2    OT/OF                    -4.053      CF to OT/OF                      -5.808
stage3            OT/OF                    -4.209      CF to OT/OF                      -6.504
cmos_control      Q/QB                     +6.315      none, Q/QB and R/RB uncoupled    0
adiabatic_driver  Q/QB                     +5.803      OF2 to OUT/OUTB                  -8.625
driver_bit        XDRIVER_Q/XDRIVER_QB     +5.233      XDRIVER_OF2 to OUT/OUTB          -8.624
================  =======================  ==========  ===============================  ==========

Every pair of every cell misses the bound. In adiabatic_driver OT1/OF1, OT2/OF2 and OUT/OUTB differ by 4.2 to 4.7 fF,
close to the 4.1 to 4.2 fF of the stage cells alone, and R/RB by 0.59 fF. In driver_bit the straps to the load
banks bring OUT/OUTB down to -1.18 fF.
