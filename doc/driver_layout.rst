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

=================  ====================================================  ==========  =========
Cell               Contents                                              Size (um)   Area (um2)
=================  ====================================================  ==========  =========
cmos_control       76 devices of the CMOS part in one row of gates        47 x 8      375
stage1, stage2     8 devices of a held stage in two mirror halves         30 x 14     426
stage3             6 devices of the last stage in two mirror halves       31 x 14     438
load_bank          16 cap_cmim units of 9.03 um in a ring of 20 dummies   70 x 68     4758
adiabatic_driver   the CMOS part, stages 1 to 3, tracks and rails         146 x 59    8665
driver_bit         adiabatic_driver with a load bank on OUT and OUTB      172 x 138   23696
power_clock        179 devices of the four tanks, the bias and locks      366 x 268   98122
=================  ====================================================  ==========  =========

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
pad over its track, where the top cell lands a Metal4 riser: Q and QB at the left end one pitch apart, toward
stage 1, VDD, R, RB and VSS in that order at the right end, toward stage 3, and D and CLK over their own gates. Each
net of a pair then has its partner on one side and a rail or nothing on the other.

Q and QB carry nothing but their own buffers and their pads. The register takes its copy of Q from an inverter
(XCOPY) on the input flip-flop's slave node S, which the flip-flop brings out as a port, so that the long run to
the register hangs on QR and not on Q. The two nets of each pair (Q and QB, R and RB) take track segments of one
span in two neighbouring rows, and the row on each side of the pair is kept clear over that span, so that both see
alike neighbours.

The placement is written in ``src/adiabatic/cmos_layout.py`` and follows the signal. From the left, the input
flip-flop's output buffers and XCOPY come first, then its latches and its four transmission gates, then the two clock
inverters, then the register's transmission gates, latches and buffers, the reset pulse chain, the two merge NOR2
gates and the start inverters, and last the R and RB drivers. The clock nets therefore reach only the eight
transmission gates that gather round the clock inverters. The generator refuses a schematic whose gates differ from
the placement, so a new gate must be placed by hand.

Stages
------

.. image:: stage2.png

Each stage draws charge from its phase into exactly one rail of its pair in every period, so the two rails must
carry the same wiring. The stage generator (``src/adiabatic/stage_layout.py``) therefore draws a stage as two
mirror halves about a vertical axis. The T half holds the devices named _T, its nMOS devices in a p+ ring and its
clamp pMOS in an n+ ring, and the F half is its mirror image, with every device and every shape reflected and the
rails exchanged. The two pMOS rings face each other across the axis.

The nets run on Metal3 levels above the rings, named by their net in the T half. From the bottom they are DT,
VSS, CT, VDD, OT, PHI and OF. PHI, VDD and VSS run the full width. Every other level is split at the axis, its
left part carrying the T rail and its right part the F rail, so the level OT holds OT on the left and OF on the
right. The level OF holds the gates that each rail drives in the other half (the clamp and the holder), so OT and
OF each have two levels, and a crossing at the axis joins them, OT on Metal4 and OF on Metal5. A supply level lies
between the rails of the next stage (DT) and of the stage before (CT), and between CT and the stage's own rails,
because those carry other bits, and PHI lies between a rail and its partner. Each terminal rises on a Metal2 column
to its level. The generator offers the top cell a landing for each port, one for a rail in its own half and one in
each half for PHI and the supplies.

The generator refuses a placement that does not list exactly the T-half devices, a schematic whose devices are not
in _T and _F pairs, and a T half that uses an F rail other than OF, which no crossing would carry.

adiabatic_driver
----------------

The cells sit in a row in the order stage 1, CMOS part, stage 3, stage 2, so that Q and QB reach stage 1 and R and
RB reach stage 3 next door. Their tops lie on one line, so that the risers of the short CMOS row stay short. Above
the cells lie the local tracks on Metal3 (D, CLK, Q, QB, R, RB and the outputs of each stage), packed in rows, and
above those the six rails PHI1 to PHI4, VDD and VSS. Each rail is 2 um wide, runs across the full width of the
cell, and is drawn on Metal3 and Metal4 tied by a Via3 array, so that bits placed side by side join their rails.
PHI4 reaches no device of the bit and passes through.

The two rails of each pair (Q and QB, R and RB, the outputs of each stage) share one span and lie one above the
other. A VSS shield runs under every row of tracks, over the last row, and between the two rails of each pair, and
every shield is tied by Via3 cuts to each VSS riser that crosses it. The shields give each rail the same
neighbours, and the one between the two rails of a pair keeps a falling rail from pulling its idle partner below
ground, which made the charge of a cycle depend on the bit before (see Wiring of the rail pairs). A span that ends
over a stage is carried on to the stage's edge, so that the risers of both halves of the stage pass it alike.

Each port of each cell rises on Metal4 from its track at the landing that the cell offers. A riser to a local net
lands on that net's track, and both risers of a pair run on to the top of the pair's upper track, so that they are
alike in length. A riser to a rail changes to Metal2 in a transfer row under the rails, because the rails fill
Metal3 and Metal4, and lands on its rail through Via2 cuts. Risers on the nets that carry the load current (PHI1 to
PHI3 and the stage outputs) are 0.8 um wide, the others 0.3 um.

OUT and OUTB leave the top of their pair on 1 um Metal4 drops over the last stage, at mirror places about its axis,
and end at the bottom edge of the cell, where driver_bit meets them.

driver_bit
----------

The two load banks hang under adiabatic_driver as mirror images about the middle of the OUT and OUTB exits, the
right bank reflected, and each output reaches its bank on one Metal4 jog 8 um under the driver, so that the two
straps are mirror images too. Each bank's VSS pad is tied to an end of the VSS rail by a 2 um Metal5 strap that runs
round the outside of the driver, so that no strap passes over one half of a stage.

The load bank is the capacitor-array primitive of ``src/sg13layout/cap_array.py`` at the unit size that
``python -m adiabatic.load_bank`` chooses. The active top plates are joined on TopMetal1 and leave through a gap in
the top dummy row to the RAIL pad, and every bottom plate and both plates of every dummy sit on the VSS sheet of
Metal5. The extracted bank reads 2018.8 fF from RAIL to VSS at tt (an ngspice AC run at 10 MHz on the netlist of
``signoff run`` with ``parasitics = "rc"``), 0.94% above 2.00 pF. The wiring adds 38.7 fF, against the 20 fF that
the generator allows for the strap.

Power clock
-----------

.. image:: power_clock.png

The picture shows power_clock as ``make driver`` drew it at commit d2e6735, and the figures of this section come
from ``signoff run signoff/driver.toml --only drc,lvs,pex`` at that commit, which passed DRC, LVS and PEX on all
eight cells, with the power clock's wiring extracted with resistance. The sign-off now extracts its wiring as
capacitance only, and the benches that run on the extracted power clock are described in ``doc/power_clock.rst``.

The generator (``src/adiabatic/clock_layout.py``) flattens power_clock with the CMOS gates and draws every device
from the kit's PCells: the MOS devices, rppd, rhigh and cap_cmim, and the npn13G2 inside the ring of the
primitive library's npn cell. The floorplan is a row of five strips: PHI1, PHI2, the bias with the two clock
inverters, PHI3 and PHI4. Each tank strip holds its lock window too. From the bottom up a strip stacks four device
bands:

=====  ==========================================================================
Band   Devices
=====  ==========================================================================
1      the emitter sink XME and the window's nMOS in one p+ ring
2      the window's pMOS in one n+ ring on VDD, with the current source XMP in the PHI3 strip
3      the Hara device XMH in an n+ ring of its own on PHI, XMP in an n+ ring on VDD (light tanks), the npn
4      XRG, XRB, XRS, XRFP and XRFN in one p+ ring
=====  ==========================================================================

Every terminal rises on a Metal2 column into a channel of Metal3 tracks over its band, one track segment for
each net, packed into rows. A net that reaches two bands, a capacitor or another strip also has a vertical
Metal4 spine, which crosses every channel and is tied to each of the net's tracks there. The capacitors sit over
the devices of their own tank, one column in a light tank and two in the PHI3 tank, with the spines of their nets
in the gap to the left of each column. The bottom plate reaches its spine on a Metal5 tab and the top plate on a
TopMetal1 tab and a Metal5 island. The capacitors on PHI sit lowest, so that the PHI spines stay short.

Under the strips lies a bus of Metal3 tracks for the nets that leave their strip, and every port is labelled on
its bus track at the bottom edge. PHI3 runs on 2 um tracks and spines and a 4 um bus track, the light phases on
1 um tracks and spines, VDD and VSS on 1 um tracks and 1.5 um spines.

A resistor longer than 60 um is bent into equal segments. LVS counts each bend as 2 w + ps of length and the kit's
model as 2 w / 1.85 + ps, so the generator cuts the segments for the mean of the two. Every bent resistor then lies
within 0.4% of its schematic length in LVS and in the model (for example XT4_XRG, 521 um in the schematic, reads
522.85 um in LVS and 519.23 um in the model). Note that a resistor of 60 um or less is drawn straight, with its foot
contact jogged aside on Metal1, so that both lengths equal the schematic's.

The extracted wiring of the phases, with coupling counted on both nets, is given below (``signoff extract
signoff/driver.toml power_clock``, summed over the capacitors of ``build/extracted/power_clock.spice``). Magic
puts 29.5 fF to VSS on the top-plate node of each of the four capacitors on PHI3, and the figure to VSS holds
them.

=====  ===============  ===============  ===============
Net    Wiring, fF       To VSS, fF       To VDD, fF
=====  ===============  ===============  ===============
PHI1   113.9            30.3             32.1
PHI2   113.9            30.0             31.8
PHI3   348.4            118.0            94.9
PHI4   114.2            30.2             31.9
=====  ===============  ===============  ===============

In the extracted netlist the largest resistance from the PHI3 port to any node of PHI3 is 12.1 ohm, and that of
each light phase 31.3 to 31.6 ohm. Each light tank strip is 60 um wide, and its five capacitors stand 218 um high. The PHI3 strip is
155 um wide and holds its eight capacitors in two columns of four, 251 um high, which sets the height of the cell.
The bias strip is 20 um wide.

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
reach about 18 fF, because the Metal3 gate tracks of stage 3 run the full width of the stage. With the register's
copy of Q taken from XCOPY and the pairs kept on clear rows (signoff run of commit fb8fac4), the 38 nets of
cmos_control carry 149.5 fF, CLKD 12.9 fF and PULSE 4.2 fF. In adiabatic_driver the CMOS nets total 228.3 fF and
RB reaches 20.8 fF, since R and RB now also run between VSS shields. Tracks at a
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
driver_bit        those of adiabatic_driver, with the prefix ``XDRIVER_`` on every net but OUT and OUTB
================  ==============================================================================

The command prints each pair with the first rail minus the second, the verdict and ``pair_worst_diff_ff``. A rail
can also couple unequally to the two rails of another pair, which makes its charge depend on a second bit. For every
rail and every other pair the check takes the coupling to the first rail minus that to the second, lists the five
largest and prints the largest size as ``pair_worst_cross_ff``. The specification sets no budget for it. Add
``--pairs-detail`` to list the coupling of both rails of each pair to every other net, side by side. A stage holds
no CMOS part, so only the pair figures are printed for it. A rail that is absent from the netlist stops the command
with an error and no figures.

The sign-off holds every pair of cmos_control, each stage, adiabatic_driver and driver_bit to 0.5 fF (rows
cmos_wiring_pairs, stage1_wiring_pairs to stage3_wiring_pairs, driver_wiring_pairs and bit_wiring_pairs), and prints
the largest cross coupling of adiabatic_driver as the stretch row driver_wiring_cross, which has no bound. The table
gives the difference of each pair, first rail minus second, before and after the redraw. The figures before come from
the layout of commit 836d17c, extracted with ``signoff extract signoff/driver.toml CELL`` and read with ``python -m
adiabatic.wiring build/extracted/CELL.spice``, and those after from the sign-off run of commit fb8fac4.

================  ===========  ==========  ==========
Cell              Pair         Before, fF  After, fF
================  ===========  ==========  ==========
stage1, stage2    OT/OF        -4.053      +0.051
stage1, stage2    CT/CF        -0.711      -0.000
stage1, stage2    DT/DF        -1.028      -0.000
stage3            OT/OF        -4.209      +0.053
stage3            CT/CF        -0.672      -0.000
stage3            DT/DF        -1.185      -0.000
cmos_control      Q/QB         +6.315      -0.104
cmos_control      R/RB         +0.072      +0.031
adiabatic_driver  OT1/OF1      -4.657      -0.131
adiabatic_driver  OT2/OF2      -4.241      +0.044
adiabatic_driver  OUT/OUTB     -4.199      -0.220
adiabatic_driver  Q/QB         +5.803      -0.095
adiabatic_driver  R/RB         -0.588      -0.259
driver_bit        OT1/OF1      n/a         -0.157
driver_bit        OT2/OF2      n/a         +0.064
driver_bit        OUT/OUTB     -1.179      -0.233
driver_bit        Q/QB         +5.233      -0.080
driver_bit        R/RB         n/a         -0.259
================  ===========  ==========  ==========

The pairs of driver_bit marked n/a were not printed on their own before the redraw. The largest cross coupling of
adiabatic_driver fell from 8.63 to 3.17 fF (OF2 to OUT and OUTB). What remains lies inside each stage, where a charge
nMOS has its gate on the rail of the stage before and its source on its own rail, so the two columns run side by side,
and those rails carry the same bit.

The difference of a pair was only half of the charge spread. Each phase's charge per cycle also rose when the data
changed, because the rail that had been idle stood below ground when its turn came. When a rail falls with its phase,
its holder turns off below threshold, and the coupling between the two rails pulls the idle rail down with it. The
charge bench prints each phase's charge by pattern group and names the groups of the lowest and highest cycle. At
ss_cold, before the shield between the two rails of each pair was added (sign-off run of commit f2756dd), PHI2 read
148.7 fC in the cycles that kept their bit and 154.5 to 155.0 fC in those that changed it, 4.2% apart. An ngspice
run of the extracted bit at commit 655b497, outside the sign-off, showed the idle rail of stage 2 at -0.16 V when
the phase began to rise in a run of equal bits, and at -0.07 V after a change. The two local tracks of a pair, 1 um
apart over most of the cell's width, had given the pair about 5 fF of mutual coupling. With the shield the sign-off
run of commit fb8fac4 reads a spread at 10 MHz of 1.41, 1.65, 3.27 and 2.38% at tt, ss, ss_cold and ff, against 6.57,
6.03, 6.67 and 5.50% at commit 83db12b.
