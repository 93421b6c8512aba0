Driver bit
==========

The driver bit is ``driver_bit`` (``cells/driver_bit.spice``): the driver ``adiabatic_driver`` with one load
bank of 2.00 pF on each output rail. The driver holds the CMOS control (``cells/cmos.rst``) and the three
adiabatic stages, each on its own phase. The bit is laid out (``doc/driver_layout.rst``), and the
specification's rows are measured on its extracted netlist with wire resistance and capacitance.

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
at ss and 50 MHz. It solves with KLU, which runs the extracted bit 2.2 times faster than the default solver
to the same energy within 1e-6, and adds 1 aF to every node, because the step collapsed at ss_cold on an
extracted drain node that held no capacitance of its own. The PRBS deck integrates with Gear's method and
``trtol=1``, which kept its step from collapsing on an extracted CLKB node at ff and at ss_cold.

The energy deck runs two warm-up bits, ``run_length`` ones and as many zeros (4 in CI, 40 for the
datasheet), and six alternating bits. Its figures leave out the first two periods of each group. The charge
deck runs groups of four ones and four zeros, the same six alternating bits, and B(2,4) with its first three
bits, and the PRBS deck 64 bits of PRBS-7. At 10 MHz they simulate 1.785, 6.76 and 3.66 us.

Energy windows and shares
-------------------------

The energy of bit n is taken over one period from a PHI4 minimum to the next, [nT + 3T/4, nT + 7T/4]. Every
transition of the CMOS part follows a CLK edge within a few ns, and CLK leads the PHI1 and PHI3 minima, so
these window edges lie a quarter period away from every CLK edge. The logic-1 peak and the logic-0 level are
still read over bit n's output cycle, from one PHI3 minimum to the next. The energy deck stops 0.1 period
past the last energy window, because the post script refuses a window that the run does not cover.

Windows bounded at the PHI3 minima sat in the register's transitions. On the first extracted bit at ss_cold,
RQ switched 0.4 ns before the minimum and RQB 0.2 ns after it, so one window took both and read about
0.03 C V^2 above windows clear of them. ``make_decks.py`` therefore checks each counted window edge against
the span after every CLK edge in which the CMOS part may switch, widened by 0.5 ns on each side, and writes no
deck if an edge falls inside. The spans are given in the table below. They lie well past the slowest
schematic figures in the timing table of the CMOS control page (Q 0.37 ns, reset window end 1.22 ns), because
wiring slows the part. The reset window closed 2.27 ns after the falling edge with 8 fF on each switching
net. The check runs at 1, 10 and 50 MHz, at ``run_length`` 4 and 40, and with the PHI3 minimum at both ends
of the lead window (0.5 and 1.9 ns after the falling edge). The nearest window edge then lies 2.0 ns outside
a widened span, at 50 MHz with the lead at 0.5 ns.

==============  ====================================================  ============
CLK edge        Transitions                                           Span (ns)
==============  ====================================================  ============
rising          clock inverters, input flip-flop, Q and QB            0 to 1.0
rising          register master, recovery of the pulse chain          0 to 1.5
falling         register, RQ and RQB                                  0 to 1.5
falling         reset window, R and RB, slow pulse-chain stages       0 to 3.0
==============  ====================================================  ============

The deck integrates the energy of VDD (``energy_vdd``) and of the four phases (``energy_phases``) apart,
beside the total. The post script prints ``vdd_share`` and ``phase_share``, the energy of each over C V^2 in the
period that sets ``ratio``, and refuses a run whose two parts differ from the total by more than 1e-4 C V^2 in
any window. It also prints ``ratio_mean``, the mean over the same counted periods of the ones and alternating
groups. The stretch rows energy_vdd_share and energy_phase_share show the shares at every corner.

No driver can draw zero or less energy in a period, and the CMOS part always draws from VDD, so the post
script refuses a window whose total or VDD energy is at or below zero. A sign slip in the integrals would
otherwise give a negative ratio, which passes the limit of 0.30. The phases' energy is not
checked on its own. It is only 0.0036 C V^2 at tt and 1 MHz, and the gates driven from VDD couple charge into
the phase rails, so a correct run could read zero or less there.

The schematic runs below read the same waveforms with both windows. With the windows on the PHI3 minima,
``ratio`` equals that of the deck at commit 2d7518a, run with the same command, to six digits. On the
schematic the shift moves each figure by at most 0.00013. In the same runs the VDD power, taken as the slope of
``energy_vdd`` at period/500, was at most 0.64% of its peak within 0.5 ns of a PHI4 minimum (ss_cold,
50 MHz). Within 0.5 ns of a PHI3 minimum it reached 29 to 36% of its peak at 10 and 50 MHz, and the peak
itself at 1 MHz, where the 2 ns step of the written waveforms merges the CMOS edges with the minimum.

========  =====  ===================  ===================  ===================  ===================
Corner    Clock  ratio,               vdd_share,           phase_share,         ratio_mean,
                 PHI3 / PHI4          PHI3 / PHI4          PHI3 / PHI4          PHI3 / PHI4
========  =====  ===================  ===================  ===================  ===================
tt        1      0.08511 / 0.08499    0.08146 / 0.08148    0.00364 / 0.00352    0.07455 / 0.07460
tt        10     0.11312 / 0.11323    0.08050 / 0.08051    0.03262 / 0.03272    0.10251 / 0.10253
tt        50     0.23097 / 0.23094    0.08028 / 0.08027    0.15069 / 0.15067    0.22031 / 0.22033
ss_cold   1      0.09789 / 0.09784    0.07716 / 0.07716    0.02074 / 0.02068    0.08739 / 0.08740
ss_cold   10     0.19607 / 0.19606    0.07679 / 0.07680    0.11928 / 0.11927    0.18571 / 0.18570
ss_cold   50     0.41615 / 0.41619    0.07668 / 0.07673    0.33946 / 0.33947    0.40538 / 0.40538
========  =====  ===================  ===================  ===================  ===================

Clocks are in MHz. The runs were ``signoff sim signoff/driver.toml energy --schematic --corner C --samples 0
-j 1 --out build/sim_C`` at commit 9f9c7cc for tt and ss_cold. The PHI3 columns come from a copy of
``driver_post.py`` with the energy windows set back to the output cycle, run on the same folders. Nothing was
run on the extracted bit.

Note that ``ratio_mean`` lies 2.6 to 12% under ``ratio``, with either window, because the counted periods
differ in data activity. A window holds the capture and register edges of the next bit, so the first counted
period of the ones group (bit 5, a 1 after a 1) and the last of the alternating group (bit 16, followed by a 0
after the pattern ends) hold no data change. At tt and 10 MHz they read 0.090 and 0.085 C V^2 against 0.109 to
0.113 for the others. The alternating periods also alternate with the direction of the change, 0.1096,
0.1132 and 0.1089 at tt and 0.1926, 0.1961 and 0.1918 at ss_cold.

Bench cost
----------

The driver's benches must end within the 60 minutes of a two-core CI run, and they will run on the extracted
netlist later, so they are kept short. The decks first held the largest time step at period/1000 with
ngspice's default ``trtol`` of 7. At that setting only the largest step resolved the CMOS edges, and the
energy ratio was not converged. At ff and 10 MHz it read 0.1344 at period/1000, 0.1318 at period/2000 and
0.1304 at period/4000. The energy and charge decks now set ``trtol=1``, which refines the step at every edge
by truncation error, and first ran with a largest step of period/250, where their figures held within 0.2% of
period/1000. To make room in CI for the planted faults, both went to period/100: decks of the CI run at
c047313 on the extracted bit, run again with ``ngspice -b`` at period/100, moved the energy ratio by at most 0.04%, the
logic-0 level by at most 0.8 mV (34.1 to 34.9 mV at ss and 50 MHz) and the charge spread by 0.03 points
(5.29 to 5.32% at tt), and took 25 to 45% less time. The PRBS deck counts errors alone at period/100. Note
that it read two false errors at 1 MHz with period/50, so no deck's step may grow further.
Every deck still writes its waveforms at period/500 for ``driver_post.py``.

======  ===========  ===========  ===========  ===========  =============
Deck    Bits before  Bits after   Step before  Step after   Options after
======  ===========  ===========  ===========  ===========  =============
energy  42           16           T/1000       T/100        ``trtol=1``
prbs    66           66           T/1000       T/100        ``method=gear trtol=1``
charge  45           35           T/1000       T/100        ``trtol=1``
======  ===========  ===========  ===========  ===========  =============

The energy deck went from ``run_length`` 16 and eight alternating bits to ``run_length`` 4 and six, and the
charge deck from groups of eight to groups of four and six alternating bits. The cost of one simulated
period fell by about a factor of 2 for the energy and charge decks and 4 for the PRBS deck. The table gives
the seconds of one core for each simulated period at tt, with three runs sharing an eight-core machine and
one thread in each run; it was measured on the schematic with the energy and charge decks at period/250 and
the PRBS deck at the trapezoidal rule, before the later changes above.

=======  =======  ==========  =========
Deck     Clock    Before (s)  After (s)
=======  =======  ==========  =========
energy   1 MHz    1.91        0.82
energy   10 MHz   1.66        0.88
energy   50 MHz   1.68        0.93
prbs     1 MHz    1.93        0.50
prbs     3 MHz    2.12        0.45
prbs     10 MHz   1.86        0.42
prbs     30 MHz   1.68        0.41
prbs     50 MHz   1.67        0.39
charge   10 MHz   1.66        0.78
=======  =======  ==========  =========

Because the load of the machine changed between those runs, the old and new decks were also run side by
side at tt and 10 MHz, with ``ngspice -b`` on each run's ``run.sp``, three at a time. One energy run took
96.4 s before and 14.7 s after, a PRBS run 162.6 s and 37.8 s, and a charge run 105.7 s and 36.8 s. Over
the 72 energy runs (12 corner runs and 60 mismatch samples), 20 PRBS runs and 4 charge runs of
``signoff run``, that is about 10600 core-seconds before and 2000 after, a factor of 5.4.

The figures of the new decks against the old ones follow. The bounds are 1% of the energy ratio, 1 mV of
the logic-0 level, 0.001 of the logic-1 peak and 0.2 points of the charge spread, and the PRBS deck must
read no error. The last column gives the energy ratio with ``trtol=1`` at period/1000.

=======  =======  ===================  ===============  ===================  ===========
Corner   Clock    Energy ratio,        Logic-0 level    Logic-1 peak,        Ratio at
                  old / new            old / new (mV)   old / new            T/1000
=======  =======  ===================  ===============  ===================  ===========
tt       1 MHz    0.09004 / 0.08964    7.74 / 7.80      0.999996 / 0.999996  0.08960
tt       10 MHz   0.11860 / 0.11743    7.99 / 7.76      0.999872 / 0.999843  0.11724
tt       50 MHz   0.23354 / 0.23334    9.36 / 9.41      0.997088 / 0.997059
ff       1 MHz    0.28673 / 0.27909    43.46 / 43.40    0.999997 / 0.999997  0.27905
ff       10 MHz   0.13436 / 0.13003    12.85 / 12.47    0.999931 / 0.999902  0.12998
ff       50 MHz   0.17228 / 0.17228    13.37 / 13.43    0.998542 / 0.998504
ss_cold  1 MHz    0.10133 / 0.10135    6.26 / 5.95      0.999994 / 0.999994
ss_cold  10 MHz   0.19970 / 0.19921    6.13 / 6.04      0.999778 / 0.999744
ss_cold  50 MHz   0.41878 / 0.41869    8.41 / 8.57      0.992495 / 0.992462
=======  =======  ===================  ===============  ===================  ===========

The energy ratio at ff moved by -2.7% at 1 MHz and -3.2% at 10 MHz, outside the 1% bound, and at tt and
10 MHz by -0.99%. These moves are the step error of the old decks, because the new figures agree with
``trtol=1`` at period/1000 within 0.2%, and at ff and 10 MHz with period/4000 within 0.3%. The charge spread
reads 2.569% before and 2.644% after at tt, and 4.138% and 4.021% at ff. With the new deck it reads 2.058% at
ss and 2.553% at ss_cold. The PRBS deck reads no error at every corner and clock. Over 30 mismatch samples at
tt the energy ratio reads 0.116 to 0.119 and the logic-0 level 7.6 to 8.0 mV, and at ff and 1 MHz the
logic-0 level reads 42.4 to 48.2 mV.

You can repeat the old runs at the parent commit of this change, and the new ones on the current decks:

.. code-block:: text

   signoff sim signoff/driver.toml energy --schematic --corner tt --samples 0 -j 3 --out build/cost_base/energy
   signoff sim signoff/driver.toml prbs --schematic --corner tt --samples 0 -j 3 --out build/cost_base/prbs
   signoff sim signoff/driver.toml charge --schematic --corner tt --samples 0 -j 3 --out build/cost_base/charge
   signoff sim signoff/driver.toml energy --schematic --corner ff,ss_cold --samples 0 -j 3 \
       --out build/cost_base_corners/energy
   signoff sim signoff/driver.toml charge --schematic --corner ff --samples 0 -j 3 \
       --out build/cost_base_corners/charge
   signoff sim signoff/driver.toml energy --schematic --corner tt,ff,ss_cold --samples 0 -j 3 \
       --out build/cost_final_energy
   signoff sim signoff/driver.toml charge --schematic --corner tt,ff,ss,ss_cold --samples 0 -j 3 \
       --out build/cost_final_charge
   signoff sim signoff/driver.toml prbs --schematic --corner tt,ff,ss,ss_cold --samples 0 -j 3 --out build/cost_prbs

The mismatch samples came from ``signoff sim signoff/driver.toml energy --schematic --samples 30 -j 3`` on an
intermediate energy deck with ``run_length`` 6, eight alternating bits and the new step and options. At the
nine points of the table that deck read the same energy ratio as the committed one, and a logic-0 level
within 0.02 mV. The column at period/1000 came from that intermediate deck with the largest step set to
period/1000, and the figures at period/2000 and period/4000 from the old energy deck with ``run_length`` 6 and
the largest step changed. The old decks were not run at ss, the mismatch samples were compared only with the
ranges of the CI run below, and nothing was run on the extracted netlist.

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
phase_charge_spread, 10 MHz (%)     2.57          2.16          2.57          4.14          5
energy_ratio at 1 / 50 MHz          0.090/0.234   0.099/0.366   0.101/0.419   0.287/0.172   stretch
==================================  ============  ============  ============  ============  ==========

Over 30 mismatch samples the energy ratio at tt reads 0.117 to 0.120, the logic-0 level at tt 7.8 to 8.3 mV,
and the logic-0 level at ff and 1 MHz 42.4 to 48.3 mV. That last margin of 11.8 mV is short of the 15 mV
that the sizing aims at, because the sizing's level model holds the last stage alone, and in the bit the
stage-2 discharge gates and the CMOS part add to the idle rail.

The energy ratio is 0.12 at tt against the sizing's prediction of 0.081, because the CMOS part draws about
236 fJ a period at tt (8.2% of C V^2, ``cells/cmos.rst``) where the sizing took 3%.

Results after extraction
------------------------

These figures come from ``signoff run signoff/driver.toml`` on the extracted driver_bit (``parasitics =
"rc"``) in the two-core CI run of a clean clone of commit a60c0b9, which signed the driver off (SIGNOFF PASS).

==================================  ============  ============  ============  ============  ==========
Row                                 tt            ss            ss_cold       ff            Limit
==================================  ============  ============  ============  ============  ==========
energy_ratio (10 MHz)               0.172         0.214         0.267         0.178         0.30
logic1_peak                         0.9997        0.9995        0.9995        0.9998        0.95 min
logic0_level, 10 MHz (mV)           22.5          18.2          18.2          29.7          60
logic0_level_1mhz (mV)              22.3          18.8          18.1          51.2          60
logic0_level_50mhz (mV)             28.9          22.3          22.7          35.5          60
prbs_errors, 1 to 50 MHz            0             0             0             0             0
phase_charge_spread, 10 MHz (%)     1.40          1.65          3.27          2.38          5
energy_ratio at 1 / 50 MHz          0.137/0.316   0.148/0.453   0.154/0.519   0.324/0.240   stretch
==================================  ============  ============  ============  ============  ==========

The charge spread is held at 10 MHz, the power clock's nominal frequency. It exceeds 5% at ff and 1 MHz and at
ss_cold and 50 MHz.

Over 30 mismatch samples at tt the energy ratio reads 0.1709 to 0.1741 (standard deviation 0.0008, worst
sample 5) and the logic-0 level 22.47 to 22.62 mV (worst sample 17). At ff and 1 MHz the logic-0 level reads
50.3 to 53.3 mV (standard deviation 0.69 mV, worst sample 16), 6.7 mV under the limit. The area of
adiabatic_driver is 8665 um2 against 20000.

Earlier layouts missed two rows. The energy ratio read 0.310 at ss and 0.365 at ss_cold while the CMOS part
was routed as one Metal3 track per net; drawing it as a row of gates (see the driver layout guide) brought it
under 0.30. The charge spread read 24.1% at ss_cold with the first layout, whose true and complement rails
carried up to 10 fF of different wiring, and still 5.3% at tt once the stage tracks were mirrored about PHI. Each
stage is now drawn as two mirror halves, the pairs of local tracks are parted by VSS shields, and every pair of
rails differs by at most 0.26 fF of wiring after extraction, which brought the spread to the figures above.

The reset window of the extracted CMOS part at ss closed 1.8 ns after the PHI3 minimum with the first
delay chain, which left the idle output at 101.8 mV at 50 MHz. The two slow devices of the chain were
shortened from 1.6 to 1.0 um (``cells/cmos.rst``), and the level now reads 34.1 mV.

CI time
-------

``.ci/run`` on a clean clone with an empty HOME, pinned to two cores with ``taskset -c 0,1`` on an otherwise
quiet machine, passed in 1707 s at commit a60c0b9, under the 2000 s that keeps a busy two-core run within 60
minutes. The runs at 828e3ad, e2c4a69 and 4135fe7 were pinned to two cores while other work shared the machine.

==============================  ==============  ==============  ==============  ==============
Step                            a60c0b9 (s)     828e3ad (s)     e2c4a69 (s)     4135fe7 (s)
==============================  ==============  ==============  ==============  ==============
install                         20              37              38              34
unit tests                      269             269             221             221
layouts and netlists            6               16              10              15
signoff run primitives          28              38              22              33
signoff run driver              1384            2561            2766            2955
total                           1707            2921            3057            3258
==============================  ==============  ==============  ==============  ==============

In the run at a60c0b9 the driver's benches took 1282 s and its five planted faults 101 s.

In the run at 828e3ad the driver's benches took 2377 s and its five planted faults 182 s. The 60 mismatch
samples of the energy deck cost about 34 s of one core each and the 20 PRBS runs about 100 s each, so
together they are about 80% of the driver's run.

In the run at 4135fe7 the PRBS run at ss_cold and 1 MHz stopped with a time step too small on an extracted
node of CLKB. The run at e2c4a69 passed it, and a run of the same commit on eight cores stopped again, because
the extraction numbers the nodes of its resistor networks differently from run to run. The same stop came at
two of the corner crossings. With ``trtol=1`` added to Gear's method, both netlists that had stopped ran
through with no error (``ngspice -b`` on copies of their run folders), at about 1.5 times the PRBS deck's
former cost. The same stop came back at ss_cold and 1 MHz on the layout of commit fb8fac4, on the drain of a pMOS
in the input flip-flop at the start of a falling CLK edge, and neither 200 ps edges, another integration method,
other tolerances nor a larger iteration limit ran it through. A 10 aF shunt capacitor on every node, in place of
1 aF, did, and so did a largest step of period/200; the configuration now uses the 10 aF shunt.
