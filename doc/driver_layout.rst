Driver layout
=============

The layout of the driver bit is generated from the golden schematics in ``cells/`` by ``make driver``
(``python -m adiabatic.build build/driver``). Every cell is drawn from the kit's device PCells and gdstk
shapes, so every shape comes from a generator. A change of size or wiring in a schematic therefore reaches the layout
on the next build.

.. image:: adiabatic_driver.png

.. image:: driver_bit.png

The pictures are written by ``doc/render_layout.py`` from the GDS of ``make driver``. The upper one shows
adiabatic_driver, the lower one driver_bit with its two load banks.

Cells
-----

=================  ===================================================  ==========  =========
Cell               Contents                                             Size (um)   Area (um2)
=================  ===================================================  ==========  =========
cmos_control       74 devices of the CMOS part, drawn flat               69 x 16     1132
stage1, stage2     8 devices of a held stage in a p+ and an n+ ring      24 x 16     389
stage3             6 devices of the last stage                           25 x 16     402
load_bank          16 cap_cmim units of 9.03 um in a ring of 20 dummies  70 x 68     4758
adiabatic_driver   the CMOS part, stages 1 to 3, tracks and rails        149 x 51    7657
driver_bit         adiabatic_driver with a load bank on OUT and OUTB     149 x 127   18899
=================  ===================================================  ==========  =========

The areas are those of ``signoff run signoff/driver.toml --only drc,lvs,pex``. The area row of the
specification counts adiabatic_driver alone.

CMOS part
---------

The schematic of the CMOS part is hierarchical (flip-flops, gates and inverters of ``cells/cmos_gates.spice``).
The generator flattens it, prefixing each device and each inner net with its instance path, and draws it as one
cell. The nMOS devices sit in a row at the bottom inside a p+ ring, and the pMOS devices in a row at the top inside
an n+ ring. The devices of each gate share one x range in both rows, so that the nets of a gate stay short.

Between the two rows lies a channel of Metal3 tracks. The nMOS terminals rise into it on Metal2 columns and
the pMOS terminals fall into it on Metal4 columns, so the columns of the two rows never meet. Each net has one
track segment from its leftmost to its rightmost column, and the segments are packed into rows left edge first
(the 37 nets share 11 rows). The tracks are 0.3 um wide with one cut at each column, because these nets carry gate
charge only. The track of every port runs on past the rings to a landing column of its own, where the top cell
reaches it on Metal4. D, CLK, Q and QB land left of the rings, toward stage 1, and the other ports right of them.

Stages
------

Stages 1 to 3 are drawn by the stage generator described in ``cells/stage3.rst``. Each stage has its nMOS
devices in a p+ ring and its clamp pMOS devices in an n+ ring, with one Metal3 track per net over both rings.
The tracks run VSS, DT, CT, OT, PHI, OF, CF, DF and VDD from the bottom, a mirror about PHI, so that the two
rails of each pair see alike neighbours and carry equal wiring.

adiabatic_driver
----------------

The cells sit in a row in the order stage 1, CMOS part, stage 3, stage 2, so that Q and QB reach stage 1 and R and
RB reach stage 3 next door. These nets switch with the data, and R or RB with every period, so their wiring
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
