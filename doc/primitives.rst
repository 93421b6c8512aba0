Layout primitives
=================

The package ``sg13layout`` draws analog layout primitives on IHP SG13G2. Device geometry comes from the PDK's
SG13_dev PCells, which one batch KLayout run per build writes into ``build/primitives/pcells``. Everything
else (straps, vias, rings, labels and the top cells) is drawn with gdstk. Each primitive returns a
``LayoutCell`` that holds its gdstk cell, its ports (name, metal and box) and its netlist, and the SPICE writer
turns that netlist into the subcircuit that LVS compares with the layout.

Every primitive that holds a device sits in a guard ring, and its body port is labelled on the ring alone. A
missing ring therefore leaves the body open, and LVS fails (the planted fault ``deleted_guard_ring`` shows
it).

Building the library
--------------------

``make primitives`` draws every size listed in ``sg13layout.library.CELLS`` and writes one GDS and one netlist
for each into ``build/primitives/gds`` and ``build/primitives/netlists``. It also writes
``build/primitives/cap_values.inc``, the drawn capacitance of each capacitor array for the cap testbench.

To draw a size of your own and sign it off, see `Your own sizes`_ below.

Primitives
----------

Guard ring
~~~~~~~~~~

``GuardRing(name, kind, width, height)`` draws a one-contact ring of Activ and Metal1 around a
``width`` x ``height`` um box. Kind ``"p"`` is a p+ substrate ring on VSS, and kind ``"n"`` is an n+ ring in
its own NWell on VDD. The library cell holds one 1 um probe MOS whose body is the ring, so that LVS can see
the ring. Other generators call ``draw_ring(cell, kind, inner)``, which returns the ring's outer box.

=====  ======  ========================================
Port   Metal   Net
=====  ======  ========================================
D      Metal2  probe drain
G      Metal2  probe gate
S      Metal2  probe source
VSS    Metal1  ring, kind p (VDD for kind n)
=====  ======  ========================================

Transmission-gate pair
~~~~~~~~~~~~~~~~~~~~~~

``TGatePair(name, width, finger=1.0, ratio=2.0, length=0.13)`` draws two matched transmission gates, A to Y
and AB to YB, both enabled by EN (nMOS gates) and ENB (pMOS gates). ``width`` is the nMOS width of each gate in
um, split into two mirrored units placed T C C T, and the pMOS is ``ratio`` times as wide. The nMOS row sits
in a p+ ring and the pMOS row in an n+ ring, and each row ends in a one-finger dummy tied to its ring.

=====  ======  ================================
Port   Metal   Function
=====  ======  ================================
A, Y   Metal4  true gate
AB, YB Metal4  complement gate
EN     Metal2  nMOS gates
ENB    Metal2  pMOS gates
VDD    Metal1  n+ ring
VSS    Metal1  p+ ring
=====  ======  ================================

Capacitor array
~~~~~~~~~~~~~~~

``CapArray(name, rows, columns, side)`` draws ``rows`` x ``columns`` cap_cmim units of ``side`` x ``side`` um
inside a ring of dummy units whose plates both sit on VSS. ``CapArray.capacitance(area, edge)`` returns the
drawn capacitance of the active units from the model's area (fF/um2) and edge (fF/um) coefficients, for
example 16 x (1.5 x 81.54 + 0.04 x 36.12) = 1980.1 fF for the 4 x 4 array of 9.03 um units at cap_typ.

=====  ======  ================================
Port   Metal   Net
=====  ======  ================================
PLUS   Metal4  top plates of the active units
VSS    Metal4  bottom plates and every dummy
=====  ======  ================================

Common-centroid current mirror
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``CurrentMirror(name, pattern, fingers=2, finger=4.0, length=4.0)`` draws an nMOS mirror from IN (units A,
diode-connected) to OUT (units B). ``pattern`` lists the rows from top to bottom, for example
``("ABBA", "BAAB")``. Each unit has ``fingers`` fingers of ``finger`` x ``length`` um, every row ends in a
one-finger dummy on each side, and each row's source bus is tapped into both sides of the p+ ring.

The pattern must keep the five rules below, and a refused pattern is reported with the rule that it breaks.
The row-ratio rule lets the drop along each row's source bus, which is tapped at both ends, cancel within
the row.

================  ==============================================================
Rule              Requirement on the pattern
================  ==============================================================
two-row           two rows or more
row-length        rows of one length, each of two units or more
unit              units A and B and nothing else
common-centroid   one centroid for A and B, in both axes
row-ratio         B and A in every row in the ratio of the whole pattern
================  ==============================================================

=====  ======  ================================
Port   Metal   Net
=====  ======  ================================
IN     Metal3  drains and gates of A, gates of B
OUT    Metal3  drains of B
VSS    Metal1  p+ ring, sources and dummies
=====  ======  ================================

The three library sizes are all built from 4 um x 4 um fingers, because the mismatch row judges every size.

================  ================  ===========  =================  ===============
Cell              Pattern           Ratio        Gate area A / B    Size (um)
================  ================  ===========  =================  ===============
mirror_1to1_u2    AB BA             1:1          128 / 128 um2      50.08 x 11.39
mirror_1to2_u3    ABB BAB BBA       1:2          96 / 192 um2       41.92 x 16.39
mirror_1to1_u8    ABBA BAAB x 2     1:1          256 / 256 um2      51.28 x 21.39
================  ================  ===========  =================  ===============

npn cell
~~~~~~~~

``Npn(name, emitters)`` places the PDK's npn13G2 PCell with ``emitters`` emitters of 0.07 um x 0.9 um and no
deep trench, and lays a contacted p+ ring on the PCell's own substrate frame. C and B leave on 1 um Metal2
columns and E on a Metal2 band. Its netlist is ``npn13G2`` with pins c b e bn and ``Nx`` equal to the emitter
count.

=====  ======  ================================
Port   Metal   Net
=====  ======  ================================
C      Metal2  collector
B      Metal2  base
E      Metal2  emitter
VSS    Metal1  p+ ring, substrate
=====  ======  ================================

Limits
------

A constructor refuses a size outside these limits with a ValueError that gives the limit. Sizes are written
in the order of the arguments, so a guard ring is width x height and a capacitor array is rows x columns
(a 1 x 6 array has one row of six units).

==============  ==================  ================================================================
Generator       Argument            Accepted values
==============  ==================  ================================================================
GuardRing       kind                ``"p"`` or ``"n"``
GuardRing       width x height      at least 2.26 x 2.59 um for kind p and 2.43 x 2.72 um for kind n
TGatePair       finger              at least 0.75 um
TGatePair       width               an even number of fingers, two or more
CapArray        rows x columns      one or more of each
CapArray        side                2.4 to 75 um, on the 5 nm grid
CurrentMirror   fingers             an even number, two or more
CurrentMirror   finger              at least 2.1 um
CurrentMirror   pattern             the five rules of the mirror's section
Npn             emitters            1 to 10
==============  ==================  ================================================================

.. The CapArray side bound must match the check in sg13layout.cap_array.

The smallest ring box holds the 1 um probe MOS with 0.5 um of margin on every side, as the kit's PCell draws
it. A mirror finger carries the IN, OUT and VSS buses, and a transmission-gate finger carries a source and a
drain track. The cmim PCell draws a 1.26 um square of TopMetal1 on every side under 2.4 um, which is narrower
than the 1.64 um TopMetal1 width rule, and a 2.52 um square from 2.4 um on. A unit over 75 um would exceed the
5625 um2 of MIM that MIM.g allows one device. At the smallest unit the strap and pads weigh as much as the
capacitor: cap_array_1x1_u2p4 draws 9.0 fF and reads 14.0 fF at tt with 10.4 fF of extracted wiring.

Each bound except the capacitor unit's was drawn at commit 9b0fb87 and passed DRC, LVS and PEX
(``signoff run --only drc,lvs,pex``): both guard rings at their smallest boxes, an AB BA mirror of two 2.1 um
fingers a unit at L = 0.5 um, and a transmission-gate pair of two 0.75 um fingers. The capacitor bound was
read from the TopMetal1 that the PCell draws at 2.395 and 2.4 um, and the project's library signs off
cap_array_1x1_u2p4 at it and the one-column cap_array_3x1_u7. Arrays of one to six rows and columns at sides of
2.4 to 75 um (73 cells) were DRC, LVS and PEX clean on a configuration of their own on branch cap20.

Your own sizes
--------------

``signoff/primitives.toml`` signs off the project's own library, so a new size is drawn and signed off with
files of your own. A primitive is drawn in three steps: it requests its PCell variants, one KLayout run makes
every variant, and the primitive is drawn from them. The script below draws a p guard ring around a
5 x 3.5 um box and writes its GDS and netlist into ``build/my_cells``. Run it from the project's root with
``PDK_ROOT`` set.

.. code-block:: python

   from pathlib import Path

   from sg13layout import library, spice
   from sg13layout.guard_ring import GuardRing
   from sg13layout.pcells import PCellLibrary

   folder = Path("build/my_cells")
   ring = GuardRing("guard_ring_p_5x3p5", "p", 5, 3.5)

   # Make the PCell variants in one KLayout run
   pcells = PCellLibrary(folder / "pcells")
   ring.request(pcells)
   pcells.build()

   # Draw the cell and write its GDS and netlist
   made = ring.draw(pcells)
   library.check_ports(made)
   for sub in ("gds", "netlists"):
       (folder / sub).mkdir(parents=True, exist_ok=True)
   library.write_gds(folder / "gds" / f"{made.name}.gds", made)
   spice.write(folder / "netlists" / f"{made.name}.spice", made.netlist)

For several cells, ``sg13layout.library.build(folder, cells)`` makes every variant in one KLayout run and
writes the same two folders.

To sign the cell off, write a configuration that includes ``signoff/primitives.limits.toml``, which holds the
kit, the corners and the mirror rows, and lists your cells and files:

.. code-block:: toml

   include = "signoff/primitives.limits.toml"

   [library]
   cells = ["guard_ring_p_5x3p5"]
   layout = "build/my_cells/gds/{cell}.gds"
   schematic = "build/my_cells/netlists/{cell}.spice"

Save it as ``build/my_cells/my_cells.toml`` (``make clean`` removes ``build``, so keep a copy of both files
elsewhere), check it and run the layout checks from the project's root:

.. code-block:: console

   signoff validate build/my_cells/my_cells.toml
   signoff run build/my_cells/my_cells.toml --only drc,lvs,pex

Each of the three checks must read PASS. The run ends in SIGNOFF PARTIAL, which signs nothing off. The spec
check is left out, because the mirror rows of the limits file need the project's mirror testbench, which
measures the library's own mirrors. At commit
9b0fb87 this example gave a 24.7 um2 cell, passed DRC, LVS and PEX, and extracted 0.69 fF of wiring.

Give a mirror ``parasitics = "rc"`` in a ``[[cell]]`` entry of its own, as the project does, so that its
extracted netlist holds the resistance of the source wiring. Keep an npn cell at the default ``"c"``,
because Magic's resistance extraction can fail on a cell with no MOS.

Characterised figures
---------------------

Every figure below was made by ``signoff run signoff/primitives.toml`` at commit e850f15 on the extracted
netlists (resistance and capacitance for the MOS primitives and the capacitor arrays, capacitance alone for
the npn cells), except those of cap_array_3x1_u7 and cap_array_1x1_u2p4, which come from the same command at
commit 0040fb4. That run passed DRC, LVS and PEX for all 20 cells, caught the planted fault, met both mirror
rows and ended in SIGNOFF PASS. The corners are tt (27 C, 1.2 V), ss (125 C, 1.08 V, wcs), ss_cold
(-40 C, 1.08 V, wcs) and ff (125 C, 1.32 V, bcs).

Transmission-gate pair
~~~~~~~~~~~~~~~~~~~~~~

On-resistance from A to Y with both ends at VDD/2, from a 10 mV step either side (the ``tgate`` testbench).
AB to YB reads the same value in every case.

===============  ========  ========  =========  ========
Cell             tt        ss        ss_cold    ff
===============  ========  ========  =========  ========
tgate_pair_w2    2550      5590      59800      836
tgate_pair_w4    1275      2795      29900      418
tgate_pair_w8    637       1397      14900      209
===============  ========  ========  =========  ========

All values are in ohm. At ss_cold and 1.08 V both devices sit near their thresholds at mid-supply, so the
on-resistance rises about twentyfold. Note that a switch used at mid-supply at that corner must be sized for
it.

Capacitor array
~~~~~~~~~~~~~~~

Capacitance from PLUS to VSS at 10 MHz, wiring included (the ``cap`` testbench), and in parentheses its
deviation from the drawn value at cap_typ. At ss and ss_cold the wcs plate coefficient is 10% higher, and at
ff the bcs one 10% lower, so the deviation holds the corner as well as the wiring.

====================  =============  ==============  ==============  =============  ==========
Cell                  tt (fF)        ss (fF)         ss_cold (fF)    ff (fF)        Drawn (fF)
====================  =============  ==============  ==============  =============  ==========
cap_array_2x2_u7      311.1 (+4.2%)  340.6 (+14.1%)  340.4 (+14.1%)  281.8 (-5.6%)  298.5
cap_array_3x3_u7      691.0 (+2.9%)  757.5 (+12.8%)  757.0 (+12.7%)  625.1 (-6.9%)  671.6
cap_array_4x4_u9p03   2018.8 (+2.0%) 2215.3 (+11.9%) 2214.0 (+11.8%) 1823.7 (-7.9%) 1980.1
cap_array_3x1_u7      235.4 (+5.1%)  257.5 (+15.0%)  257.4 (+15.0%)  213.4 (-4.7%)  223.9
cap_array_1x1_u2p4    14.0 (+54.7%)  14.8 (+64.3%)   14.8 (+64.2%)   13.1 (+45.1%)  9.0
====================  =============  ==============  ==============  =============  ==========

Common-centroid current mirror
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ``mirror`` testbench feeds 32 uA into every reference finger and holds each OUT at its own IN voltage. It
prints ``ratio_error_pct``, the deviation of I(OUT)/I(IN) from the drawn ratio, and the same deviation with
its sign for the spread. Both locked rows allow 1%.

================  ===================  ===========================  ===========================
Cell              Error, worst corner  Worst of 30 samples          Sigma of 30 samples
                                       (tt / ss_cold)               (tt / ss_cold)
================  ===================  ===========================  ===========================
mirror_1to1_u2    0.009% (ff)          0.51% / 0.62%                0.19% / 0.23%
mirror_1to2_u3    0.017% (ff)          0.43% / 0.52%                0.23% / 0.27%
mirror_1to1_u8    0.009% (ff)          0.34% / 0.41%                0.15% / 0.18%
================  ===================  ===========================  ===========================

Without mismatch the extracted mirror is almost exact, because its output is held at the diode voltage and
the placement cancels the source-strap drops. The mismatch samples are what the rows measure. A 1:1 pair of
one 1 um x 0.5 um unit a side (``tests/cases/mirror_single.sp``, 30 pairs in one ngspice run) reaches a
worst deviation of 8.6% at tt and 9.8% at ss_cold, so the rows do catch a mirror that is not sized for
matching.

npn cell
~~~~~~~~

Forward current gain IC/IB at IC = 10 uA and VCE = 0.6 V (the ``npn`` testbench).

========  ======  ======  =======  ======
Cell      tt      ss      ss_cold  ff
========  ======  ======  =======  ======
npn_nx1   753     261     781      864
npn_nx2   732     257     754      846
npn_nx4   709     252     727      826
========  ======  ======  =======  ======

Area
~~~~

===================  ============  ===================  ============
Cell                 Area (um2)    Cell                 Area (um2)
===================  ============  ===================  ============
guard_ring_p_4x3     18.1          cap_array_2x2_u7     1564.1
guard_ring_p_6x4     32.4          cap_array_3x3_u7     2308.9
guard_ring_p_10x6    73.1          cap_array_4x4_u9p03  4757.5
guard_ring_n_4x3     21.8          mirror_1to1_u2       570.4
guard_ring_n_6x4     37.4          mirror_1to2_u3       687.1
guard_ring_n_10x6    80.6          mirror_1to1_u8       1096.9
tgate_pair_w2        81.3          npn_nx1              47.6
tgate_pair_w4        99.4          npn_nx2              60.8
tgate_pair_w8        135.6         npn_nx4              87.1
cap_array_3x1_u7     1534.2        cap_array_1x1_u2p4   324.7
===================  ============  ===================  ============

Checks against hand calculations
--------------------------------

One figure of each kind is compared with a hand calculation or a second simulation in the unit tests. The
on-resistance of tgate_pair_w2 at tt (2549.5 ohm) agrees within 0.2% with one kit nMOS and pMOS of the same
sizes in parallel (2544.8 ohm). The capacitor testbench reads the drawn value within 1e-3 on the schematic
netlist, and the extracted value at tt equals the drawn value plus the PLUS wiring in the extracted netlist.
The mirror testbench reads 2.000, 4.000 and 1.000% on stand-in mirrors whose ratios are set by finger count.
The npn gain agrees within 0.1% with a DC sweep of the bare model and within 0.5% with IC/IB from the model
card's parameters.
