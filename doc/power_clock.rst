Power clock
===========

The power clock ``power_clock`` (``cells/power_clock.spice``) drives the four phases of the driver bit. Each phase has
a tank of its own against VSS, sized for that phase's extracted load, and switches timed from CLK and its quadrature
CLKQ lock the four tanks to the driver's clock. With CLK and CLKQ held, the switches stay off and the tanks run free.
The cell is drawn, signed off for DRC, LVS and extraction in ``signoff/driver.toml``, and its benches run there on the
extracted netlists at every corner.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - PHI1 to PHI4
     - output
     - the four phases, each a tank node
   * - CLK
     - input
     - driver clock; its rising edge leads the PHI1 minimum and its falling edge the PHI3 minimum by the clock lead
   * - CLKQ
     - input
     - CLK delayed by a quarter period, for PHI2 (rising edge) and PHI4 (falling edge)
   * - VDD, VSS
     - supply
     -

Circuit
-------

.. list-table::
   :header-rows: 1

   * - Part
     - Devices
     - Role
   * - Hara active inductor
     - XMH (sg13_lv_pmos, 160/2 um for PHI3 and 40/2 um for the others), XRG (rppd, 0.5 um wide)
     - source on PHI, drain on VSS, gate to VSS through XRG; the body is PHI in an n-well of its own
   * - Current source
     - XMP (sg13_lv_pmos 4/4 um units, 20 for PHI3 and 5 for the others), gate filtered by XRFP and XCFP
     - feeds the DC current of XMH, so that PHI rests at its V_SG, about 0.6 V
   * - Sustaining device
     - XQ1 (npn13G2), XME (sg13_lv_nmos 2/4 um units, 10 for PHI3 and 2 for the others), gate filtered by XRFN and XCFN
     - emitter follower with the collector on VDD, 100 uA (PHI3) and 20 uA at tt
   * - Colpitts divider
     - XC1 from PHI to E and XC2 from E to VSS (cap_cmim, 12 pF each for PHI3 and 3 pF for the others)
     - feeds the emitter current back into PHI
   * - Base coupling
     - XCC (cap_cmim) from PHI, XRS (rppd, 2 kohm) into the base, XRB (rhigh) from VDD
     - holds the base near VDD and couples PHI's swing into it
   * - Bias
     - XRREF (rppd 0.5/126 um), XMB, XMN, XPB
     - about 10 uA at tt, shared by the four tanks
   * - Lock windows
     - five slow inverters, cmos_nor2 and lock_nand2, buffers and drivers; XSN (sg13_lv_nmos) and XSP (sg13_lv_pmos)
     - pull the phase to VSS for about 2 ns after its minimum's clock edge and to VDD after the opposite edge

The pMOS form of the Hara inductor is used because its body can sit on its source. An nMOS would need an isolated p-well
for the same tie, and with its body on VSS the body transconductance shunts the tank (a tank Q of 0.75 against 1.9 in
the first study below). The gate resistors are rppd, whose value moves by about 10% over the corners against 60% for
rhigh (65, 65, 95 and 39 kohm at tt, ss, ss_cold and ff for 0.5/20 um of rhigh). The base stopper XRS keeps the
npn's base from following the switched edges of PHI, which at ff stopped the transient with "Timestep too small" in
the npn.

The tanks are sized at small signal with the AC impedance at PHI at tt. The gate resistors put each resonance at
10.0 MHz with the phase's load from the charge bench at tt (PHI1 122 fF, PHI2 146 fF, PHI3 2.20 pF, PHI4 52 fF). The
light phases' tanks differ only in XRG (458, 439 and 521 um). The emitter currents were chosen for the largest negative
conductance at all four corners, in AC runs made before XRB of the PHI3 tank was shortened from 100 to 30 um and
the base stoppers were added: PHI3's tank went from +0.028 of its susceptance at ss with 60 uA to -0.042 with
100 uA, and the light tanks were negative at every corner with 20 uA but not with 10 or 30 uA.

Measured figures
----------------

The clock bench ``benches/power_clock.sp`` loads each phase with its load from the charge bench, prints the bias of
each npn from the operating point, and starts the transient from that operating point with CLK and CLKQ running.
After 12.9 periods it holds both low, so that the tanks run free until 3.2 us. ``benches/power_clock_post.py`` reads the
last 10 locked periods for the swing, the phase error and the energy, and the last 10 cycles before the stop for the
free-running frequency. A phase runs free only if it swings 20 mV or more over those cycles and its last 5 cycles
swing within 5% of the 5 before; otherwise it prints 0 MHz with the reason. Start-up is the time from t = 0 to the end
of the first period whose swing reaches 90% of the locked swing. Each minimum is timed at the middle of its low lobe at
25% of the swing, as in the top-up study below, and the phase error is its delay from the clock edge plus the lead.

The system bench ``benches/system.sp`` places the driver bit on the power clock, with the pattern and the windows of
the energy bench, and takes the supply energy of each counted period (``driver_post.py system``). Both run in the
driver's sign-off on the extracted cells. The figures below are from ``signoff run signoff/driver.toml`` at commit
1d76562, which ended in SIGNOFF PASS with all five rows of the power clock as stretch rows. In that run the clock
deck released after 15.9 periods and stopped at 4 us, and the system deck counted run_length 4 at a largest step of
period/100. Both were shortened afterwards to keep CI within its time. At tt the shortened decks gave phase errors of
62.5, 62.9, 66.7 and 61.0 degrees, no free run, 67.55 pJ from the clock bench, and 67.25 pJ and 698.7 mV from the
system bench (``signoff sim signoff/driver.toml clock`` and ``system --corner tt`` on the extracted cells).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ss_cold
     - ff
     - Limit
   * - freq_mhz, free-running (every phase)
     - 0
     - 0
     - 0
     - 0
     - 9 to 11
   * - free swing of PHI3 over the last 10 cycles (mV)
     - 45.5
     - 105.7
     - 168.4
     - 29.0
     -
   * - startup_us, locked (PHI1, PHI2, PHI3, PHI4)
     - 0.175, 0.2, 0.125, 0.15
     - same
     - same
     - same
     - 2
   * - phase_error_deg (PHI1, PHI2, PHI3, PHI4), all late
     - 62.2, 62.0, 66.2, 60.6
     - 80.4, 80.5, 87.0, 78.6
     - 56.9, 57.0, 63.3, 54.6
     - 73.8, 73.3, 68.1, 73.3
     - 14
   * - locked swing of PHI3 (V)
     - 0.0014 to 1.2248
     - 0.0017 to 1.0925
     - 0.0023 to 1.0961
     - 0.0025 to 1.3356
     -
   * - locked swing of PHI1, PHI2, PHI4 over that of PHI3
     - 1.020, 1.020, 1.021
     - 1.004, 1.004, 1.005
     - 1.012, 1.012, 1.013
     - 1.022, 1.021, 1.021
     - hand ratio 1
   * - clock energy_pj, locked
     - 67.64
     - 46.71
     - 45.69
     - 92.76
     -
   * - system energy_pj per driven bit
     - 67.26
     - 46.62
     - 46.04
     - 93.46
     - none
   * - system zero_mv
     - 699.5
     - 773.6
     - 857.1
     - 239.4
     - 60
   * - system peak_ratio
     - 0.782
     - 0.609
     - 0.516
     - 1.003
     -
   * - npn3 VBE, VCE (V)
     - 0.790, 0.802
     - 0.687, 0.712
     - 0.852, 0.864
     - 0.689, 0.697
     -

At ss, -40 C and 1.08 V (ss_cold) the PHI3 npn's emitter sits at 1.08 - 0.864 = 0.216 V, which leaves its
emitter sink in saturation, and the light tanks' npns have a little more. The base is held near VDD by XRB, so that
the npn has the whole supply less its VBE, and the collector on VDD never sees the 0 V end of a phase.

Locked, every phase comes within 2.5 mV of 0 V and reaches VDD, overshooting it by up to 50 mV, at every corner, so the
swings meet the hand ratio of 1 within 2.2%. The locked phase is not a sine. The switches pull it to a rail within about a nanosecond
of its clock edge, and between the windows the tank carries it back toward its midline along a ramp. The minimum
itself lies at the due time, but the ramp leaves 25% of the swing about 37 ns later (tt, schematic), so the low lobe's
middle is 55 to 87 degrees late. The driver bit does not work on these phases: its output rails rise to 0.24 to 0.86 V while
they carry logic 0, and the logic-1 peak falls to 0.52 VDD at ss_cold. The power clock's rows are therefore measured
and missed, apart from the locked start-up.

Released, no tank of the extracted cell keeps ringing at any corner. On the schematic of the same cell
(``signoff sim signoff/driver.toml clock --schematic --corner tt`` at commit 1d76562) PHI1, PHI2 and PHI4 ran free at
9.05 to 9.09 MHz at tt, and PHI3 was still shrinking by more than 5% in 5 cycles. The deck's earlier form at commit
06b6430, with a longer free run (release after 20.9 periods, stop at 5 us), gave on the same schematic 9.06 to 9.54 MHz
at tt, 7.9 to 8.3 MHz at ss_cold and 6.2 to 6.3 MHz for the light phases at ss, and no free run for PHI3 at ss or for
any phase at ff. The AC impedance at PHI with CLK held shows where the extraction costs. At tt the net conductance at
resonance, as a part of the susceptance, went from -0.057 (PHI1) and -0.006 (PHI3) on the schematic to +0.234 and
+0.081 on the extracted netlist. Without the extracted capacitors to VSS and VDD it was -0.047 and -0.004, and
without those on the Hara gate nodes alone +0.083 and +0.039. The light tanks are hit hardest because their gate
resistors are about 120 kohm, so a few fF on the gate node turn a large part of the inductance into loss. The start-up
figure is met only because CLK runs from t = 0. A tank that does not run free cannot start without CLK, so the
start-up of the free tanks is not measured.

Each kind of figure of the two benches was compared once with a second method at tt. The clock bench's figures were
read on the schematic (the deck's earlier form at commit 06b6430), and the system bench's on the extracted cells at
commit 1d76562, with the phases' run at a 1 ns largest step.

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench
     - Second method
   * - phase_error_deg, PHI3
     - 65.875
     - 65.896 from the samples of the waveform file
   * - phi3_max, phi3_min (V)
     - 1.28875, 0.00232
     - 1.28889, 0.00017 from ngspice ``meas`` on the simulator's own steps
   * - freq_mhz, PHI1 and PHI3 (rising crossings)
     - 9.0568, 9.5412
     - 9.0567, 9.5405 from the falling crossings
   * - startup_us, PHI3
     - 0.125
     - the first period swings 1.240 V against 90% of the settled 1.288 V, 1.158 V
   * - clock energy_pj
     - 66.385
     - 66.380 from a sum over the samples; 65.10 from ngspice ``meas`` on the simulator's own steps
   * - system energy of bit 5 (pJ)
     - 67.116
     - 67.110 from ngspice ``meas`` of the integral of the VDD current over the same window, times VDD
   * - system energy_pj per bit
     - 64.70 (schematic)
     - 65.09 for the clock alone on its capacitor loads in ``benches/clock_energy.sp``

The clock bench reads resampled waveforms, so its energy is 2% above the simulator's own average and its minima about
2 mV high.

Energy
------

Most of the power clock's energy is the bias of its class-A tanks. The deck ``benches/clock_energy.sp``
places the parts of ``power_clock`` each on a supply of its own, beside a whole cell on its own supply, locks them at
10 MHz with the phases' loads and averages the last 10 of 20 periods. You run it with:

.. code-block:: none

   signoff sim signoff/clock_study.toml clock_energy --schematic --corner tt,ss,ss_cold,ff --samples 0 -j 2 --out build/sim_clock_energy

The decks are written by ``benches/make_clock_energy.py``. The parts add up to the whole cell within 3e-8 % at every
corner, and a run at a quarter of the largest step moved the totals by 0.08% (tt) and 0.15% (ss). The figures below
are from that run at commit ec84da2, on the schematic, in pJ per period.

.. list-table::
   :header-rows: 1

   * - Part
     - tt
     - ss
     - ss_cold
     - ff
   * - bias
     - 2.37
     - 1.48
     - 1.61
     - 3.20
   * - PHI3 tank
     - 31.01
     - 18.27
     - 19.30
     - 44.08
   * - each light tank (PHI1, PHI2, PHI4)
     - 7.52 to 7.55
     - 4.37 to 4.39
     - 4.77 to 4.81
     - 10.40 to 10.43
   * - PHI3 window (delay line, gates, drivers, switches)
     - 5.88
     - 7.25
     - 5.73
     - 6.49
   * - each light window
     - 1.02 to 1.09
     - 1.45 to 1.53
     - 1.00 to 1.07
     - 1.39 to 1.47
   * - whole cell
     - 65.09
     - 44.64
     - 44.17
     - 89.42
   * - C VDD^2 of the four loads
     - 3.63
     - 2.94
     - 2.94
     - 4.40

The whole cell takes 17.9, 15.2, 15.0 and 20.3 times the C VDD^2 of its four loads at tt, ss, ss_cold and ff. At their
operating points the light tanks draw 68.0 uA each and the PHI3 tank 290.9 uA at tt. Locked, each tank draws 8 to 11%
less than at its operating point. The switches hold each phase at a rail for part of the period, where the current
source or the Hara device runs out of drain voltage, which would explain it, but no run separated the two. The switches themselves take 0.7 to 1.3 pJ on a light
phase and 5.3 to 6.8 pJ on PHI3, 1.5 to 2.6 times the C VDD^2 of PHI3's load, because they also step the tank's own
capacitance.

Scaling with the number of bits
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A power clock for N bits keeps one bias and one delay line and gate pair in each window. Its tanks, switches and
drivers grow with the load, as N copies in parallel. The shared part is 3.15 pJ at tt (2.09, 2.19 and 4.38 pJ at
ss, ss_cold and ff), and the rest is 61.9 pJ a bit at tt. The energy per driven bit is the shared part over N plus
the rest:

.. list-table::
   :header-rows: 1

   * - N
     - tt (pJ)
     - ss (pJ)
     - ss_cold (pJ)
     - ff (pJ)
   * - 1
     - 65.09
     - 44.64
     - 44.17
     - 89.42
   * - 2
     - 63.52
     - 43.60
     - 43.07
     - 87.23
   * - 4
     - 62.73
     - 43.08
     - 42.53
     - 86.13
   * - 8
     - 62.33
     - 42.82
     - 42.25
     - 85.59
   * - 16
     - 62.14
     - 42.69
     - 42.12
     - 85.31

The deck ``benches/clock_energy_pair.sp`` simulates N = 2 with two copies of each tank and switch stage on doubled loads
and one bias. It gave 63.42, 43.55, 43.02 and 87.05 pJ a bit, 0.13 to 0.20% below the estimate. N = 4 to 16 are
estimates only, and they leave out the longer phase wiring of a wider bus. The energy per bit hardly falls with N,
because the tanks, which grow with their load, take 54 of the 65 pJ at tt.

Bound and measurement
~~~~~~~~~~~~~~~~~~~~~

The architecture's estimate puts the bias energy of a Hara tank at about pi Q C VDD V_ov a period, against a tank loss
of about pi C (VDD/2)^2 / Q. The sum is least at Q = (VDD / 4 V_ov)^0.5, where it is pi C VDD^2 (V_ov / VDD)^0.5,
0.91 C VDD^2 for V_ov = 0.1 V at 1.2 V. For the four loads at tt that is 3.3 pJ, against 65.1 pJ measured.

Three things make up the factor of 20. First, each tank's capacitance is mostly its own. The PHI3 tank has 4.4 pF
at its resonance for a 2.2 pF load, and a light tank about 0.8 pF for 52 to 146 fF, so the light phases cost 7.5 pJ
each for loads of 0.07 to 0.21 pJ of C VDD^2. Second, the Hara device needs far more g_m than Q omega C. Its loss is
not only 1/(Q omega L): the output conductance of the device and of its current source and the pull of PHI on the
filtered gates take most of the Colpitts' negative conductance, and below 200 uA the PHI3 tank did not keep a
negative conductance at every corner. Third, the npn's emitter current (100 uA for PHI3, 20 uA for each light phase)
is bias that the estimate leaves out.

Rotated bit pairs
~~~~~~~~~~~~~~~~~

In a bus whose every second bit is rotated by two phases (stages on PHI3, PHI4 and PHI1, with CLK inverted), PHI1 and
PHI3 each carry one output bank and one first stage, 2.33 pF at tt, and PHI2 and PHI4 each carry one second stage
and wiring, about 0.2 pF. From the parts above, a pair then costs two PHI3-sized tanks with their windows (2 x 36.9 pJ),
two light tanks with theirs (2 x 8.6 pJ) and one shared part (3.2 pJ), about 94 pJ, or 47 pJ a bit at tt. One tank per
phase for the same two bits costs 63.5 pJ a bit (the N = 2 row). The rotation saves about a quarter, because the
light tanks, whose cost is set by their own capacitance, serve two bits. Equal loads on PHI1 and PHI3 would also allow
one floating inductor between them, as in "On Chip LC Resonator Circuit Using an Active Inductor for Adiabatic Logic",
which R6 rules out for one bit. That was not built or simulated, and neither was the rotated bus.

Earlier tank studies
--------------------

The studies below led to the tanks of ``power_clock``. They ran on schematics only and stay in
``signoff/clock_study.toml``.

First tank
~~~~~~~~~~

The first tank, ``power_clock_tank`` in ``cells/power_clock_tank.spice``, was a schematic for PHI3 with an nMOS Hara inductor. It
oscillated on its own at tt only, and swung 0.33 V peak to peak around 0.6 V.

The tank node is PHI. It carries the phase's load, which the testbench places as an ideal capacitor.

.. list-table::
   :header-rows: 1

   * - Part
     - Devices
     - Role
   * - Hara active inductor
     - XMH (sg13_lv_nmos 80/4 um, ng=4), XRG (rhigh 0.5/6 um, about 18 kohm)
     - drain on VDD, gate fed from VDD through XRG, source on PHI, body on PHI
   * - Tank sink
     - XMS (sg13_lv_nmos 48/4 um), gate filtered by XRF (rhigh 0.5/20 um) and XCS
     - carries the DC current of XMH (0.73 mA), so that PHI sits at VDD - V_GS, 0.578 V
   * - Bias reference
     - XRREF (rppd 0.5/40 um), XMB (sg13_lv_nmos 2/4 um), XCN
     - about 25 uA into the two mirrors
   * - Sustaining device
     - XQ1 (npn13G2), XME (sg13_lv_nmos 24/4 um)
     - emitter follower, collector on VDD, about 0.28 mA
   * - Colpitts divider
     - XC1 PHI to E and XC2 E to VSS (cap_cmim 180 x 180 um, about 49 pF each)
     - feeds the emitter current back into PHI
   * - Base coupling
     - XCC (cap_cmim 100 x 100 um), XRB1 and XRB2 (rhigh)
     - AC-couples the base to PHI and holds it at 1.12 V

The collector sits on VDD, so the npn never sees the 0 V end of a phase. The base follows PHI through XCC
around its own bias, and the emitter works into the divider as in a common-collector Colpitts.

The body of XMH is tied to PHI. The kit's LVS recognises an isolated p-well (isolbox, nBuLay under an
n-well ring), so this can be drawn, but the isolbox junction capacitance is not in the schematic. With the
body on VSS the body transconductance (about 0.1 g_m) loads PHI directly. In AC runs of a smaller inductor
(20/4 um with its sink and 2.05 pF) the tank Q was about 0.75 with the body on VSS and about 1.9 with it tied.
The drawn tank with the body of XMH on VSS has Re Z = +2.3 kohm at its resonance (10.72 MHz) at tt, so it
does not oscillate.

Sizing
~~~~~~

The inductor is sized from an operating point of the kit nMOS with ``src/adiabatic/active_inductor.py``. At
the tank's operating point you run:

.. code-block:: none

   .venv/bin/python -m adiabatic.active_inductor --width 80 --length 4 --vgs 0.622 --vds 0.622 --vsb 0 --load 12e-12 --check --folder build/ai_tank

It gives g_m = 3.53 mS, C_gs = 2.53 pF (50.6 fF of it overlap), L = 21.1 uH, R = 29.7 kohm and Q = 3.86 for
12 pF at 10 MHz. The tool models one finger, and at the same bias it gives 0.86 mA where XMH (four fingers)
carries 0.73 mA in the tank. The drawn R (XRG, about 18 kohm) was chosen instead by AC runs of the whole
tank, which put its small-signal resonance at 10.04 MHz.

The tool's Q leaves out the losses that set the tank. Driven from a voltage source at 10 MHz, the inductor and
its sink gave an admittance of 0.54 mS - j 0.81 mS, a parallel Q of 1.5. The losses are g_ds of XMH and
XMS and the gate-drain capacitance of XMH, which lets PHI pull the gate by C_gd/(C_gs + C_gd) and turns
that fraction of g_m into a conductance. Longer channels lower both but raise C_gs, and no run went past a
parallel Q of about 1.6.

A common-collector Colpitts gives at most about omega C_s / 2 of negative conductance, where C_s is C1 in
series with C2, and adds about the same susceptance. With a tank Q near 1.5 it only starts when the divider
holds most of the tank capacitance. Driven alone at 10 MHz, an npn part with 39 pF on each side and
0.19 mA gave -0.48 mS and +0.58 mS. The whole tank at tt keeps a net negative conductance of only about
40 uS at its small-signal resonance (Re Z = -25 kohm at 10.04 MHz).

Two couplings cost margin and are designed out. The emitter swing reaches the mirror gate NB through the
gate-drain capacitance of XME, and XMS turned it into tank loss. The net conductance of the tank at 10 MHz
went from +115 uS with a bare NB to +73 uS with XCN and to -8 uS with the sink gate filtered as well (XRF, XCS).

Measured figures
~~~~~~~~~~~~~~~~

The testbench ``benches/clock.sp`` kicks PHI3 with 0.1 pC at t = 0, runs 20 us and writes the waveform.
``benches/clock_post.py`` then prints the figures below. The frequency comes from the rising crossings of
the midline over the last 10 cycles. Start-up is the end of the first cycle whose swing reaches 90% of the
settled swing. The supply current is averaged over the same 10 cycles, and the energy is that current times
VDD over one period. The npn's VBE and VCE are printed from the operating point before the transient.

Every clock deck writes its stop time and its output step (the ``.tran`` step, on which the waveform is
resampled) beside the waveform. The post script refuses a run whose last sample falls short of the stop time by
more than one step, because a transient that stops early can still leave a waveform whose last cycles look
settled.

You run the corners with:

.. code-block:: none

   signoff sim signoff/clock_study.toml clock --schematic --corner tt,ss,ss_cold,ff --samples 0 -j 2 --out build/sim_clock

.. list-table::
   :header-rows: 1

   * - Corner
     - freq_mhz
     - startup_us
     - phi3_min (V)
     - phi3_max (V)
     - amp_phi3 (V peak to peak)
     - supply_ua
     - energy_pj
     - npn_vbe (V)
     - npn_vce (V)
   * - tt
     - 9.664
     - 1.88
     - 0.431
     - 0.763
     - 0.331
     - 1037
     - 128.7
     - 0.823
     - 0.903
   * - ss
     - none
     - none
     - none
     - none
     - 0.000
     - 628 (op)
     -
     - 0.720
     - 0.810
   * - ss_cold
     - none
     - none
     - none
     - none
     - 0.000
     - 856 (op)
     -
     - 0.875
     - 0.946
   * - ff
     - none
     - none
     - none
     - none
     - 0.000
     - 1120 (op)
     -
     - 0.730
     - 0.808

At ss, ss_cold and ff the kick rings down and the post script stops with "the tank does not oscillate". The
small-signal impedance at PHI3 shows why. The testbench ``benches/clock_ac.sp`` drives a unit AC current into
PHI3 and prints the frequency of the impedance peak and its real part:

.. code-block:: none

   signoff sim signoff/clock_study.toml clock_ac --schematic --corner tt,ss,ss_cold,ff --samples 0 -j 2 --out build/sim_clock_ac

.. list-table::
   :header-rows: 1

   * - Corner
     - Resonance (MHz)
     - Re Z at resonance (kohm)
   * - tt
     - 10.04
     - -25.1
   * - ss
     - 6.92
     - +2.4
   * - ss_cold
     - 8.37
     - +12.7
   * - ff
     - 11.62
     - +6.8

The rhigh gate resistor and the rppd reference move with the corner, so f0 and the bias move with it.
Only tt keeps a negative real part.

At ss_cold the npn's emitter sits at 1.08 - 0.946 = 0.134 V, which leaves XME in triode, so the headroom
problem of the design review is still there even with the collector on VDD.

Checks of the figures
~~~~~~~~~~~~~~~~~~~~~

Each kind of figure was compared once with a second method at tt.

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench
     - Second method
   * - freq_mhz
     - 9.6639
     - ngspice ``meas`` over rising crossings 150 to 160 at 0.597 V, 9.6638
   * - phi3_min, phi3_max
     - 0.43128, 0.76266
     - ngspice ``meas`` from 18 to 20 us, 0.43127 and 0.76269
   * - supply_ua
     - 1036.8
     - ngspice ``meas avg`` over the same 10 cycles, 1036.8
   * - energy_pj
     - 128.74
     - 1036.8 uA x 1.2 V / 9.6639 MHz = 128.74 pJ
   * - startup_us
     - 1.88
     - a net 40 uS on 12.9 pF (the inductor's 0.81 mS at 10 MHz) grows the envelope with a time constant of
       2 C / G = 0.65 us, and the 15.5 mV peak to peak from the kick needs ln(298/15.5) = 2.96 of them, 1.9 us

The large-signal frequency sits 3.7% below the small-signal resonance of 10.04 MHz.

The tests in ``tests/test_clock_post.py`` check the post script against synthetic sines with hand values,
past each of its limits (10 mV of swing, 1% settling over 10 cycles, 21 crossings, a last sample exactly one
step and just over one step before the stop time) and on missing or garbled files. A settled sine cut at 4 us
of a 20 us run is refused, although its figures would otherwise come out.

Top-up from CLK
~~~~~~~~~~~~~~~

The cell ``power_clock_topup`` (``cells/power_clock_topup.spice``) keeps the Hara inductor, its sink and
its bias as drawn in ``power_clock_tank``, drops the npn and its Colpitts divider, and adds two switches on
PHI that are timed from CLK. The tank then no longer has to oscillate on its own.

.. list-table::
   :header-rows: 1

   * - Part
     - Devices
     - Role
   * - Delay line
     - five clock_delay_inv (sg13_lv_nmos 0.5/1 um, sg13_lv_pmos 1/1 um)
     - DLY, CLK inverted and delayed by about 2 ns
   * - Low window
     - cmos_nor2 of CLK and DLY, cmos_buf_inv, clock_driver_inv
     - NG is high for about 2 ns after each falling edge of CLK
   * - High window
     - clock_nand2 of CLK and DLY, cmos_buf_inv, clock_driver_inv
     - PG is low for about 2 ns after each rising edge of CLK
   * - Switches
     - XSN (sg13_lv_nmos 40/0.13 um, ng=8), XSP (sg13_lv_pmos 100/0.13 um, ng=20)
     - pull PHI to VSS and to VDD during the windows

The PHI3 minimum is due 1 ns after the falling edge of CLK, and a window cannot open before the edge that
starts it, so each window runs from the edge to about 2 ns after it and is centred near the due time.

The testbench ``benches/clock_topup.sp`` loads PHI3 with 2.05 pF and drives CLK at 10 MHz as in
``benches/energy.sp``. It runs 4 us and ``benches/clock_topup_post.py`` prints the figures from the last
10 periods of CLK. Each minimum is timed at the middle of the low lobe at 25% of the swing, because the
switched minimum is flat and the waveform lingers near its midline. The phase error is that time less the
falling edge of CLK plus 1 ns, in degrees of the CLK period. ``phase_error_deg`` is the largest size of the
error over the 10 periods, and ``zero_mv`` is the largest distance of a minimum from 0 V, so that both can be
read against a one-sided limit. The signed values of the same periods are printed as
``phase_error_signed_deg`` (negative for a minimum that comes early) and ``zero_signed_mv``.
``step_2ns`` is the largest change of PHI3 within 2 ns over the swing, which is 0.063 for a sine.
With ``hold=1`` CLK is held low, so both switches stay off and the tank runs free. You run both with:

.. code-block:: none

   signoff sim signoff/clock_study.toml clock_topup --schematic --corner tt,ss,ss_cold,ff --samples 0 -j 4 --at hold=0,1 --out build/sim_clock_topup

.. list-table::
   :header-rows: 1

   * - Corner
     - freq_mhz
     - phi3_min (V)
     - phi3_max (V)
     - zero_mv
     - phase_error_deg
     - step_2ns
     - energy_pj
     - energy_pj, CLK held
     - C VDD^2 (pJ)
   * - tt
     - 10.000
     - 0.0124
     - 1.187
     - 12.5
     - 4.6
     - 0.52
     - 93.5
     - 90.9
     - 2.95
   * - ss
     - 10.000
     - 0.0115
     - 1.067
     - 11.5
     - 8.4
     - 0.58
     - 51.8
     - 50.2
     - 2.39
   * - ss_cold
     - 10.000
     - 0.0127
     - 1.064
     - 12.7
     - 5.8
     - 0.57
     - 75.0
     - 73.2
     - 2.39
   * - ff
     - 10.000
     - 0.0146
     - 1.314
     - 14.6
     - 4.4
     - 0.50
     - 105.6
     - 103.0
     - 3.57

The tables of this page were read while ``phase_error_deg`` was the signed error of largest size and
``zero_mv`` the highest minimum. Every phase error in them is positive, and ``zero_mv`` is given only in the
table above, where every minimum lies above 0 V, so the tables read the same as magnitudes. The locked run at
tt, repeated at commit e7fdd34 with
``signoff sim signoff/clock_study.toml clock_topup --schematic --corner tt --samples 0 -j 1 --out build/sim_ct``,
printed ``zero_mv`` 12.47 and ``phase_error_deg`` 4.59, with signed values equal to them, and 93.52 pJ.

The energy is taken from VDD over one period, and it includes the delay line and the switch drivers. CLK
itself supplies at most 2.4 fJ a period (``clk_energy_pj``). With CLK held, PHI3 does not ring at any corner
(``free_swing_mv`` below 2e-6 mV), so there is no free-running frequency.

The lock and the level at the reset are met. PHI3 comes within 11.5 to 14.6 mV of 0 V at every corner, the
phase error stays at 8.4 degrees or less, and the frequency equals CLK. The energy is not. Held and locked,
the tank draws almost the same energy, because the bias of the Hara inductor and its sink takes 50 to 103 pJ a
period on its own. The switches add 1.6 to 2.6 pJ a period (the locked figure less the held one), which is
0.68 to 0.89 of C VDD^2 at the same corner. A plain CMOS driver of the same 2.05 pF costs C VDD^2 a period,
2.95 pJ at tt, so this tank costs 32 times as much at tt. The architecture's bound of about C VDD^2 for one
driven bit is missed by the same factor.

The waveform is not a sine. PHI3 rests between about 0.42 and 0.77 V (tt) for most of the period and is
pulled to a rail within a fraction of a nanosecond when a window opens (``step_2ns`` of 0.50 to 0.58 against
0.063). The inductor recovers only part of the swing between windows because the parallel Q is about 1.5, so
half of each edge is a switched step that a driver on PHI3 would see as a CMOS edge.

The npn is not needed for sustaining. The bench ``benches/clock_topup_npn.sp`` places the same switches
(the cell ``clock_window``) on the original ``power_clock_tank`` with its npn and 49 pF divider:

.. code-block:: none

   signoff sim signoff/clock_study.toml clock_topup_npn --schematic --corner tt,ss,ss_cold,ff --samples 0 -j 4 --at hold=0,1 --out build/sim_clock_topup_npn

.. list-table::
   :header-rows: 1

   * - Corner
     - phi3_min (V)
     - phi3_max (V)
     - phase_error_deg
     - energy_pj
     - energy_pj, CLK held
   * - tt
     - 0.0108
     - 1.269
     - 38.2
     - 132.5
     - 125.4 (rings at 9.66 MHz)
   * - ss
     - 0.0114
     - 1.078
     - 63.4
     - 79.1
     - 67.8
   * - ss_cold
     - 0.0157
     - 1.066
     - 53.1
     - 102.9
     - 92.4
   * - ff
     - 0.0138
     - 1.362
     - 26.1
     - 154.5
     - 147.9

With the npn the tank still rings at its own resonance between the windows, which skews the low lobe by 26
to 63 degrees and lifts PHI3 above VDD at tt and ff. It also costs 27 to 49 pJ a period more and about
100 pF of cap_cmim. The cell ``power_clock_topup`` therefore leaves the npn out, so it does not follow the
issue's npn13G2 sustaining device.

Each kind of figure was checked once at tt:

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench
     - Second method
   * - phase_error_deg
     - 4.59
     - read from the 0.1 ns samples of the last period in the bench's waveform file, the 0.306 V level is crossed between 49.2 and
       49.3 ns and between 53.2 and 53.3 ns, whose middle is about 1.25 ns after the due time of 50.0 ns,
       4.5 degrees
   * - energy_pj
     - 93.52
     - a separate integral of the VDD current over the last 10 periods of the run, 93.50
   * - phi3_min, zero_mv
     - 0.0124, 12.5 mV
     - the lowest sample of each of the last 3 periods, 12.5 mV
   * - freq_mhz, step_2ns, clk_energy_pj
     - 10, 0.52, 0.0016
     - the tests in ``tests/test_clock_topup_post.py`` (hand values on a sine, a square wave and a constant
       current, and every limit of the script)

The same tests move PHI3 6 ns early and late and 40 mV low and high, which must give the same magnitude with
opposite signed values. They also place two unequal minima or phase errors of opposite sign in both orders,
and the larger one must be printed with its sign in either order.

Low-bias inductor
~~~~~~~~~~~~~~~~~

The energy of a class-A inductor is about VDD I / f a period, so the cells in
``cells/power_clock_lowbias.spice`` lower the bias of the Hara inductor in the topped-up tank to 25, 50, 100
and 200 uA (``power_clock_lowbias25`` to ``power_clock_lowbias200``). Each keeps the ``clock_window``
switches of ``power_clock_topup``.

.. list-table::
   :header-rows: 1

   * - Part
     - Devices
     - Role
   * - Hara active inductor
     - XMH (sg13_lv_nmos 160/2 um, ng=8)
     - weak to moderate inversion, g_m/I_D of 14 to 25 /V
   * - Gate divider
     - XRT from VDD and XRB to VSS (rhigh, 0.5 um wide)
     - sets the gate near 0.6 V + V_GS, and its Thevenin resistance is the gate resistor R
   * - Bias reference
     - XRREF (rhigh 0.5/100 um), XMB (sg13_lv_nmos 2/4 um), XCN
     - 2.5 uA at tt
   * - Tank sink
     - XMS (sg13_lv_nmos, 2/4 um fingers, 10 to 80 of them), XRF, XCS
     - 10 to 80 times the reference

The gate of XMH cannot sit on VDD as in ``power_clock_topup``. In weak inversion V_GS is 0.13 to 0.24 V, so
PHI would rest near 1 V rather than at the midline. The sink is split into fingers as wide as XMB, because
a single 20 um device carried 16.6 times the reference in weak inversion rather than 10.

The inductors are sized for 124 uH on the 2.05 pF load at 10 MHz, with V_DS = 0.6 V:

.. code-block:: none

   .venv/bin/python -m adiabatic.active_inductor --width 160 --length 2 --vgs 0.132 --vds 0.6 --vsb 0 --check --folder build/ai_lowbias_0.132

and likewise with ``--vgs`` 0.162, 0.197 and 0.241. The tool's second method agrees to 0.01% in g_m and
C_gs.

.. list-table::
   :header-rows: 1

   * - Bias (uA)
     - V_GS (V)
     - I_D (uA)
     - g_m (mS)
     - g_m/I_D (/V)
     - C_gs (fF)
     - R (kohm)
     - R_s (ohm)
     - Q
     - VDD I / f (pJ)
   * - 25
     - 0.132
     - 24.9
     - 0.631
     - 25.3
     - 758
     - 104.9
     - 2173
     - 3.57
     - 3.0
   * - 50
     - 0.162
     - 50.3
     - 1.089
     - 21.6
     - 1096
     - 124.1
     - 1410
     - 5.51
     - 6.0
   * - 100
     - 0.197
     - 100.0
     - 1.774
     - 17.7
     - 1447
     - 152.4
     - 962
     - 8.07
     - 12.0
   * - 200
     - 0.241
     - 200.2
     - 2.806
     - 14.0
     - 1768
     - 196.7
     - 664
     - 11.70
     - 24.0

R_s here is the exact form, which grows with C_gs. A scan at W = 160 um with V_DS = V_GS gave Q of only 1.9
to 5.6 at L = 4 um because of the larger C_gs, and 0.9 to 2.4 at L = 8 um.

The testbench ``benches/clock_lowbias.sp`` is ``benches/clock_topup.sp`` with a ``bias`` parameter that
picks the cell. With ``bias=0`` it places the switches alone, which is a plain CMOS driver of PHI3. The
figures come from ``benches/clock_topup_post.py``:

.. code-block:: none

   signoff sim signoff/clock_study.toml clock_lowbias --schematic --corner tt,ss,ss_cold,ff --samples 0 -j 4 --at bias=0,25,50,100,200 --out build/sim_clock_lowbias
   signoff sim signoff/clock_study.toml clock_lowbias --schematic --corner tt,ss,ss_cold,ff --samples 0 -j 4 --at bias=25,50,100,200 --at hold=1 --out build/sim_clock_lowbias_held

.. list-table::
   :header-rows: 1

   * - Corner
     - Bias (uA)
     - phi3_min (mV)
     - phi3_max (V)
     - phase_error_deg
     - step_2ns
     - energy_pj
     - energy_pj, CLK held
     - energy / C VDD^2
   * - tt
     - 0 (switches only)
     - -15.4
     - 1.225
     - 87.4
     - 0.99
     - 4.03
     -
     - 1.36
   * - tt
     - 25
     - -9.5
     - 1.222
     - 44.4
     - 0.50
     - 5.97
     - 3.79
     - 2.02
   * - tt
     - 50
     - -7.1
     - 1.219
     - 28.0
     - 0.44
     - 8.79
     - 6.90
     - 2.98
   * - tt
     - 100
     - -3.4
     - 1.215
     - 19.2
     - 0.46
     - 15.33
     - 13.15
     - 5.20
   * - tt
     - 200
     - 2.2
     - 1.208
     - 13.8
     - 0.49
     - 28.43
     - 25.72
     - 9.64
   * - ss
     - 0 (switches only)
     - -13.7
     - 1.103
     - 88.0
     - 0.99
     - 3.06
     -
     - 1.28
   * - ss
     - 25
     - -7.2
     - 1.097
     - 47.8
     - 0.58
     - 4.77
     - 2.92
     - 2.00
   * - ss
     - 50
     - -4.5
     - 1.095
     - 37.1
     - 0.46
     - 6.86
     - 5.29
     - 2.87
   * - ss
     - 100
     - -1.0
     - 1.090
     - 27.8
     - 0.47
     - 11.72
     - 10.04
     - 4.90
   * - ss
     - 200
     - 4.3
     - 1.082
     - 21.0
     - 0.50
     - 21.41
     - 19.55
     - 8.96
   * - ss_cold
     - 0 (switches only)
     - -13.6
     - 1.103
     - 87.9
     - 0.99
     - 3.07
     -
     - 1.29
   * - ss_cold
     - 25
     - -10.4
     - 1.100
     - 85.6
     - 0.74
     - 3.88
     - 1.92
     - 1.62
   * - ss_cold
     - 50
     - -8.7
     - 1.097
     - 63.5
     - 0.64
     - 4.83
     - 3.47
     - 2.02
   * - ss_cold
     - 100
     - -3.5
     - 1.094
     - 36.7
     - 0.58
     - 7.91
     - 6.62
     - 3.31
   * - ss_cold
     - 200
     - 0.8
     - 1.089
     - 22.1
     - 0.57
     - 14.60
     - 12.96
     - 6.11
   * - ff
     - 0 (switches only)
     - -13.5
     - 1.345
     - 87.2
     - 0.98
     - 4.42
     -
     - 1.24
   * - ff
     - 25
     - -6.0
     - 1.343
     - 20.2
     - 0.37
     - 9.88
     - 7.88
     - 2.77
   * - ff
     - 50
     - -3.5
     - 1.339
     - 14.5
     - 0.36
     - 16.53
     - 14.25
     - 4.63
   * - ff
     - 100
     - 0.6
     - 1.331
     - 12.1
     - 0.41
     - 29.65
     - 27.04
     - 8.30
   * - ff
     - 200
     - 8.4
     - 1.323
     - 10.1
     - 0.46
     - 55.86
     - 52.61
     - 15.65

The frequency is 10 MHz in every locked run. C VDD^2 is 2.95 pJ at tt, 2.39 pJ at ss and ss_cold and
3.57 pJ at ff. With CLK held, PHI3 does not ring at any bias or corner (``free_swing_mv`` below 5e-6 mV),
and the held energy is the bias alone. It is 31.6 uA at tt for 25 uA (the sink, the 2.5 uA reference and
the 2.7 uA divider). The rhigh reference moves with the corner, so at ff the same cell draws 66 uA held.

The energy falls with the bias, but the share of the swing that the switches do does not fall much below
one half. At tt and 25 uA PHI3 ramps almost linearly between the windows, from 1.22 V down to 0.61 V and
from 0 V up to 0.62 V, and the switches take the rest in a step (``step_2ns`` 0.50). The total is then
5.97 pJ, 2.02 C VDD^2, against 4.03 pJ (1.36 C VDD^2) for the switches alone. Only ss_cold at 25 uA comes
below 2 C VDD^2 (1.62), with ``step_2ns`` at 0.74, and ss at 25 uA sits at 2.00. No corner and bias is below
2 C VDD^2 at all four corners, and none is below the 1.24 to 1.36 C VDD^2 of the switches alone.

The phase error grows as the bias falls, from 10 to 22 degrees at 200 uA to 20 to 86 degrees at 25 uA,
because the low lobe turns from a rounded minimum into a flat bottom after a step. PHI3 reaches within
15.4 mV of 0 V in every run, and the minimum is slightly below 0 V at 25 to 100 uA.

A bound explains the trend. The XMH current can never be negative, so during the fall PHI3 is discharged
by the sink current I at most. If the sink returns a share k of the swing in half a period, I T is at least
2 k C VDD. The charge from VDD in a period is I T plus the charge that the nMOS switch dumps,
(1 - k) C VDD, so the energy is at least (1 + k) C VDD^2 plus the drivers. A class-A inductor can therefore
never come below the C VDD^2 of a CMOS driver, and it comes below 2 C VDD^2 only as k falls toward 0,
where the waveform is a CMOS square wave.

What the adiabatic driver would gain was not simulated. Its ``energy_ratio`` is measured with ideal sine
phases, and a phase that steps by a share s of VDD dissipates about s^2 of a CMOS edge in each load it
charges. At the 25 uA point s is about 0.5 on both edges, so the driver would lose about a quarter of a CMOS
edge on every step on top of its adiabatic loss, while the tank already costs 2.02 C VDD^2 at tt.

Each new kind of figure was checked once at tt and 25 uA:

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench
     - Second method
   * - energy_pj
     - 5.9699
     - a rectangle sum of the VDD current from 2.9 to 3.9 us, 5.9701
   * - energy_pj, CLK held
     - 3.79 (31.6 uA)
     - ngspice ``op`` of the held deck for the run before the sink was split gave 47.1 uA from VDD, with
       41.9 uA in XMS and 2.53 uA in XMB, which matches that run's held 5.66 pJ
   * - energy_pj, locked
     - 5.97
     - a hand sum of the held 3.79 pJ, VDD x 2.05 pF x 0.606 V dumped by the nMOS switch (1.49 pJ) and the
       drivers (4.03 pJ of the switches alone less 2.05 pF x 1.2 V x 1.24 V, 0.98 pJ), 6.26 pJ, 5% high
       because the sink leaves saturation near 0 V

The tests in ``tests/test_power_clock_lowbias.py`` check that the cells use kit devices only, that each gate
divider gives the sized R within 2% and 0.6 V + V_GS within 5 mV (from rhigh at 3238 ohm/um plus 320 ohm),
that the sink ratios follow the bias, and that the bench places each cell once.

Other phases
~~~~~~~~~~~~

The first study had no tanks for PHI1, PHI2 and PHI4. The PHI3 tank run with their loads at tt gave:

.. code-block:: none

   signoff sim signoff/clock_study.toml clock --schematic --corner tt --samples 0 -j 2 --at cload=113f,136f,52f --out build/sim_clock_loads

.. list-table::
   :header-rows: 1

   * - Load
     - freq_mhz
     - startup_us
     - phi3_min (V)
     - phi3_max (V)
     - amp_phi3 (V)
     - energy_pj
   * - 2.05 pF (PHI3)
     - 9.664
     - 1.88
     - 0.431
     - 0.763
     - 0.331
     - 128.7
   * - 113 fF (PHI1)
     - 9.744
     - 1.05
     - 0.403
     - 0.816
     - 0.413
     - 127.4
   * - 136 fF (PHI2)
     - 9.743
     - 1.05
     - 0.403
     - 0.815
     - 0.412
     - 127.4
   * - 52 fF (PHI4)
     - 9.746
     - 1.05
     - 0.402
     - 0.817
     - 0.415
     - 127.4

Tanks sized each for their own load would ideally swing alike (a hand ratio of 1). The same tank gives 1.25
between the light loads and PHI3. Its own 49 pF divider swamps every load, so the load moves the
small-signal resonance by only 4.6% (10.50 MHz at 52 fF).

Limits of the design
~~~~~~~~~~~~~~~~~~~~

The swing is limited by the loop gain, not by headroom. At tt the net negative conductance is a few percent
of the tank conductance, and the npn's large-signal gain falls to it at 0.33 V peak to peak. A larger emitter
current helps up to about 0.38 mA (0.42 to 0.77 V in the scratch runs), and beyond that the small-signal
negative conductance falls, because g_m passes omega (C1 + C2).

A swing of 0 to VDD is out of reach for this inductor for two further reasons. XMH carries its DC current at
every instant, and at the minimum of PHI that current must leave through a sink with almost no drain
voltage. At the maximum, XMH itself has almost no drain-source voltage left. A class-A Hara inductor can
therefore not reach either rail, and the sink limits the minimum to about its saturation voltage.

The energy per period is 128.7 pJ at tt, against C VDD^2 = 2.95 pJ for the 2.05 pF load. The supply current
is set by the Q of the inductor, not by the load.

The first tank left these open. ``power_clock`` gives its npn 0.216 V of emitter headroom at ss_cold, uses 12 pF
dividers, needs no isolbox and locks all four phases, but its locked swing is switched and its tanks do not run free
after extraction (Measured figures):

- It oscillated only at tt, with a swing of 0.43 to 0.76 V, where the driver needs PHI3 within 20 mV of 0 V.
- Its npn emitter sat at 0.134 V at ss_cold, so XME was in triode.
- Its Colpitts divider needed about 100 pF of cap_cmim per tank, and the isolbox of its nMOS XMH was not modelled.
- Topped up from CLK it locked PHI3 alone, at 32 times C VDD^2 at tt, and the low-bias tanks came to 2.02 C VDD^2 at
  best (25 uA at tt), with half of each edge switched and a phase error of 44 degrees.
