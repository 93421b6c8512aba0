Design review
=============

The plan of the driver, the primitive library and the power clock was reviewed before any design work, against the statement of
work and the locked specification. Each finding below gives the case that failed, its fix and the test or run that covers it. The
last column says whether that test or run exists in the project yet. Severity is that of the review: serious findings would have
failed a binding row or left a fault uncaught.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 28 24 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - R1
     - Swapping the gate nets of a stage's charge and discharge nMOS gives the same circuit, because both run from the phase to the
       rail. With unequal widths at stage 3 the energy ratio only moved from 0.034 to 0.021, so the fault could not fail the energy row.
     - serious
     - The fault swap_phase_wiring puts the discharge nMOS of stage 1 on PHI3 and those of stage 3 on PHI1 instead.
     - The swap_phase_wiring fault (fails the energy row); a unit test showing the clean and gate-swapped schematics isomorphic.
     - yes: tests/test_stage_symmetry.py finds a device mapping from each golden stage onto its gate-swapped copy for stages 1 and 2
       as drawn (charge and discharge nMOS both 1 um) and for stage 3 at equal sizes, and none for stage 3 as drawn (1 um against
       8 um); a copy with one drain moved is refused. The fault tests/faults/swap_phase_wiring.patch is a [[fault]] of the driver
       with fails = "spec:energy_ratio". On the schematic (signoff sim energy --schematic on a patched copy) it read an energy
       ratio of 1.69 to 5.28 at the four corners against 0.30, and its extracted copy in CI 1.63 to 5.42. In the driver's sign-off of commit 83db12b, with the CMOS part drawn as a row of gates, the clean bit met
       energy_ratio (0.265 at ss_cold) and the fault was caught by spec:energy_ratio
   * - R2
     - Sizing for energy alone drives the stage-3 clamp wide (optimum near 100 um), and its gate couples about 1 mV per um onto the
       floating logic-0 rail, 99 mV at 100 um.
     - serious
     - The clamp is bounded by a coupling run at ff with the bcs load that keeps the bump under 30 mV, which allows about 27 um at
       10 MHz. The 1 MHz logic-0 level binds harder: the clamp sweep of the stage-3 bench reached 60 mV at about 24 um at ff, so
       the bound is 24 um.
     - The clamp sweep of the sizing run; a unit test that the chosen clamp meets the bound; the logic-0 rows after extraction.
     - yes: the width sweeps and the bounds of the sizing in doc/sizing.rst, tests/test_stage3_schematic.py and tests/test_sizing.py
       (24 um bound, a case just past it), the stage-3 logic-0 rows after extraction
   * - R3
     - Stage 3 has no holders. At ff, 1.32 V and 125 C the floating logic-0 rail leaked up to 65 mV after 8 periods at 10 MHz and kept
       rising. A longer channel leaks more.
     - serious
     - Both stage-3 rails are reset once per period through their own discharge nMOS, with R and RB high together at each PHI3
       minimum. The energy bench runs 40 equal bits.
     - The energy bench at ff (logic0_level rows); a stage-3 case at ff, 125 C, 10 MHz and 1 MHz; the crossings.
     - yes: the stage-3 bench applies the reset at each PHI3 minimum; tests/cases/stage3_r3_float.sp (run by
       tests/test_stage3_float.py) holds the idle rail of stage 3 at 11.25 mV at 10 MHz and 35.0 mV at 1 MHz at ff, 1.32 V,
       125 C over 30 periods; the extracted driver bit's logic0_level rows at ff and the crossings in doc/crossings.rst
   * - R4
     - After power-up the stage-3 rails sit at 0.25 to 0.45 V until the first reset, which read as a 440 mV logic 0 and a PRBS margin
       of 0.13.
     - serious
     - Every bench starts with a warm-up of one 0 and one 1 and measures after it. The datasheet states that the outputs are valid
       from the second CLK period.
     - A unit test of the warm-up; the logic0_level and prbs_errors rows.
     - yes: tests/test_driver_benches.py holds the 0 1 warm-up of every deck. The listed case tests/cases/r4_no_reset.patch (a 1 1
       warm-up and the reset tied off) gave zero_mv of 8.9, 10.2 and 27.7 mV at tt and 10, 1 and 50 MHz on the schematic, against
       8.0, 7.7 and 9.4 mV with the reset (signoff sim signoff/driver.toml energy --schematic --corner tt --samples 0 on a patched
       copy). The driver's register discharges each rail through its own discharge nMOS whenever the rail carries a bit, so the
       0.44 V start did not reach the measured bits at tt; the missing reset shows at 50 MHz.
   * - R5
     - PHI4 drives no device, so its charge is zero in every pattern and its spread is 0/0.
     - serious
     - The spread is taken over PHI1 to PHI3, each against its own mean. PHI4's charge is printed without a row. A zero-mean phase
       gives a failing figure.
     - The charge bench; a unit test of the spread with a zero-mean phase.
     - yes: benches/driver_post.py takes the spread over PHI1 to PHI3 and prints PHI4's charge without a row;
       tests/test_driver_benches.py gives it a phase of zero and one of negative mean, and both fail with a message
   * - R6
     - A floating inductor between PHI1 (about 30 fF) and PHI3 (about 2.05 pF) would need PHI1 to swing about 80 V for PHI3 to swing
       1.2 V.
     - serious (stretch rows)
     - One tank per phase against an AC ground, each sized for its own extracted load.
     - A unit test of the inductor sizing (254 uH for 2.05 pF on each end of a floating inductor); the clock bench.
     - yes: tests/test_active_inductor.py holds 123.6 uH grounded and 247.1 uH floating for 2.05 pF on each end (the
       review's 254 uH is 2.8% high, and belongs to 2.0 pF on each end). power_clock has one tank per phase, each sized
       for its load from the charge bench, and the clock bench prints each phase's swing against PHI3's. Locked, the
       ratios were 1.004 to 1.022 against the hand ratio of 1 on the extracted cell; free, no extracted tank rings
       (doc/power_clock.rst)
   * - R7
     - The npn13G2 needs 0.84 V of VBE at 0.5 mA (0.91 V at -40 C), which leaves no headroom at 1.08 V for a mirror and a collector on
       a phase.
     - serious (stretch rows)
     - The npn is coupled to its tank through the Colpitts divider, and its bias is set at ss, -40 C and 1.08 V.
     - An operating-point run at ss, -40 C and 1.08 V; the clock rows at every corner.
     - yes: the clock bench prints every npn's VBE and VCE from its operating point at every corner. At ss, -40 C and
       1.08 V the PHI3 npn had 0.852 and 0.864 V on the extracted power_clock, so its emitter sink has 0.216 V. The clock
       rows are measured at every corner and missed (doc/power_clock.rst)
   * - m1
     - The minimum_clamp fault with ng left at 10 gives 15 nm fingers, which the kit PCell draws without contacts and without an
       error, so DRC or LVS would fail before the peak row.
     - minor
     - The patch sets ng = 1 as well as w = 0.15u.
     - The minimum_clamp fault, caught by the logic-1 peak row.
     - no
   * - m2
     - The first load table left out the gates of the other rail's clamp and holder, 50 to 200 fF on a stage-3 rail.
     - minor
     - The energy model includes them.
     - The model against the transient of the drawn stage 3.
     - yes: rail_capacitance in src/adiabatic/sizing.py; the model is 0.8% from the extracted stage 3 at tt (doc/sizing.rst)
   * - m3
     - Planting one driver fault rebuilt every layout, about 25 minutes of faults against 6 budgeted.
     - minor
     - Each configuration has its own layout target (make driver, make primitives).
     - The step times of a two-core CI run.
     - yes: the Makefile targets

Cases of the second review
--------------------------

A second review of the plan found four more cases. Each was run on the shortest bench that can show it, where the part exists.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 28 24 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - S1
     - At ff, 1.32 V, 125 C and 1 MHz the idle rail floats for a whole microsecond between resets, and only the 10 MHz logic-0 row
       looked at it. In the clamp sweep of the stage-3 bench, a 40 um clamp, which the first coupling bound of R2 allowed, gave 91.8 mV there.
     - serious
     - Stage 3 is sized for the 1 MHz level: a 1 um charge nMOS, an 8 um discharge nMOS and a 12 um clamp. The last stage alone
       reached 39.3 mV at ff and 1 MHz after extraction.
     - The binding rows stage3_logic0_1mhz and stage3_logic0_50mhz at tt, ss and ff. The driver's energy bench must run at 1 MHz too
       once it exists (open item of the logic-0 row).
     - yes for stage 3; no for the driver bit
   * - S2
     - A reset pulse started by the falling edge of CLK cannot begin before the PHI3 minimum. At 50 MHz and ss its window closes about
       2.1 ns later, when PHI3 has risen, and the idle rail is left near 90 mV.
     - serious
     - The falling edge of CLK leads the PHI3 minimum by 1 ns, which centres the pulse generator's window on the minimum. Leads from
       0.5 to 1.9 ns kept the last stage under 60 mV at every corner at 50 MHz; with no lead ss reached 89.9 mV.
     - The stage-3 bench, whose reset window is the tt window at a 1 ns lead; the stage3_logic0_50mhz row. The CMOS part must meet
       the same lead (open item of the driver bit).
     - yes for stage 3; no for the CMOS part
   * - S3
     - The charge bench averages each pattern over its periods, so a 3% rail asymmetry and a 3% data effect print 4.5% while single
       cycles range over 5.9%.
     - serious
     - The spread is taken from the largest and smallest single-cycle charge of each phase over all patterns, with a PRBS section that
       holds every short bit sequence.
     - The charge bench and its unit test with hand-made charges (open item of the charge-spread row).
     - no
   * - S4
     - The phase error between CLK and a locked power clock is neither specified nor measured. A Q = 5 tank that resonates at 11 MHz
       and is locked at 10 MHz shifts by about 44 degrees, so PHI3 is 168 mV at the reset.
     - serious (stretch rows)
     - The power clock must keep PHI3 within about 20 mV of 0 V at the reset, which is a phase error of about 14 degrees at 1.32 V. The
       clock bench measures the free-running frequency with the locking input removed and prints each phase's error against CLK; the
       system bench prints zero_mv.
     - The clock and system benches (open items of the power clock).
     - yes: both run on the extracted cells in the driver's sign-off. The phase error was 54.6 to 87.0 degrees and
       zero_mv 239 to 857 mV, both missed (doc/power_clock.rst)

Cases of the later reviews
--------------------------

The changed plan and the first drawn last stage were reviewed again. The cases below are those of the plan that the last stage can
already show, with the runs of the project that cover them.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 28 24 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - T1
     - A bench or user that drives CLK at the phase minima, or a 55% duty cycle at 50 MHz, leaves the idle rail near 94 mV at ss.
     - serious
     - CLK leads the phase minima by 1.0 ns (0.5 to 1.9 ns), with a 45.5 to 52.5% duty cycle at 50 MHz, from one constant.
     - A unit test of each bench's CLK edges; the logic0_level_50mhz row.
     - in part: the stage-3 bench uses the 1 ns lead; no bench has a CLK yet
   * - T2
     - No fixed tank holds 14 degrees over the corners: the bank's bcs and wcs values move f0 to 10.5 and 9.5 MHz, 26 to 28 degrees
       off when locked.
     - serious (stretch rows)
     - Each tank is tuned to CLK by a trim of the active inductor's R or bias, and the phase error is measured after tuning.
     - The clock_phase_error row at every corner.
     - no: power_clock has no trim. Its tanks are switched to the rails by windows timed from CLK and CLKQ, and the
       phase error is measured without tuning
   * - T3
     - The 14 degree rule and the 1 ns lead disagree above 40 MHz: 14 degrees early is 0.78 ns at 50 MHz and gave 76 mV at ss.
     - serious
     - The timing rule is a window (PHI3 minimum 0.5 to 1.9 ns after the falling edge of CLK at 50 MHz), and benches take a
       phase_offset.
     - The energy bench at both window edges at ss and 50 MHz, outside CI.
     - in part: the lead sweep of the last stage in cells/stage3.rst
   * - T4
     - A 16-bit de Bruijn section holds only 13 of the 16 four-bit windows.
     - minor
     - The charge bench uses the 19-bit section.
     - The charge bench's pattern test.
     - no
   * - C1
     - No CI corner covered the slowest switches: the last stage lost 0.106 C V^2 at ss and -40 C against 0.061 at ss and 125 C.
     - serious
     - The locked corner ss_cold in both configurations.
     - Every row at ss_cold in CI.
     - yes: the stage-3 rows run at ss_cold
   * - C2
     - Extraction without wire resistance left out 8 to 20% of the last stage's loss, because single Via2 and Via3 cuts put about
       40 ohm in series with each device.
     - serious
     - Every driver cell is extracted with wire resistance. Each contact strip of the last stage rises on its own Metal2 column with
       two or more Via1 cuts and three Via2 cuts into Metal3 tracks, which leaves the wiring under 5% of the ratio at tt.
     - The stage-3 rows after rc extraction; the cut count test in tests/test_stage_layout.py; the current-density table of the last
       stage.
     - yes
   * - C3
     - A random fault draw moved the source of XNC_F from OF to DF. The discharge nMOS charges the rail alone, so every stage-3 row,
       DRC, LVS and every unit test passed.
     - serious
     - The complement half of each golden stage must mirror its true half, and the layout build refuses a stage that does not.
     - tests/test_stage_symmetry.py applies the rewiring patch in tests/faults to a copy and shows it refused.
     - yes
   * - U1
     - A stage-3 clamp body on PHI3 lifted the idle rail to 63 mV at ff, 125 C and 1 MHz.
     - serious
     - The stage-3 clamp body stays on VDD.
     - The logic0_level_1mhz_mismatch row.
     - in part: the stage-3 clamp body is on VDD; the row waits for the driver bit
   * - U2
     - With no mismatch and the output at the diode voltage, an extracted mirror equals its schematic, so the mirror row could not
       fail.
     - serious
     - The locked row mirror_ratio_mismatch (30 samples at tt and ss_cold), rc extraction of the mirrors, and a one-unit-per-side
       case that must fail.
     - That row and case.
     - no
   * - U3
     - The fourth corner pushed the planned CI past 60 minutes on two cores.
     - serious
     - 16-bit equal groups in CI and 40 for the datasheet.
     - The measured step times of CI.
     - in part: CI prints each step's time

Cases of the reviews of the first drawn bit
-------------------------------------------

Findings E1 to E3 came from runs on the extracted netlist of the first drawn driver bit, E5 from a read of the figure readers
with each case tried on a copy, and F1 to F3 from a reading of the changed plan of its CMOS part with schematic runs on lumped
wiring. E4 came from a new user's sizes of the primitive library, each signed off with a configuration of its own.
The figures in the last column come from
``signoff run signoff/driver.toml`` at commit 83db12b unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 28 24 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - E1
     - The CMOS part was routed as one Metal3 track per net across a 69 um channel. Its 35 nets carried 466 fF of wiring, and the
       bit read an energy ratio of 0.310 at ss and 0.365 at ss_cold.
     - serious
     - The CMOS part is drawn as one row of gates (doc/driver_layout.rst), with wiring budgets of 8 fF on each net that switches
       every period, 3 fF on each pulse-chain net and 120 fF over all CMOS nets.
     - The energy rows after extraction; the own wiring check ``python -m adiabatic.wiring`` on the extracted cmos_control and
       adiabatic_driver with its stretch rows; the VDD share printed in every run.
     - yes: energy_ratio 0.172, 0.214, 0.265 and 0.178 at tt, ss, ss_cold and ff, energy_ratio_mismatch 0.171 to 0.174; the
       swap_phase_wiring fault is caught. The budgets are still missed: 142.9 fF over the CMOS nets of cmos_control (424.4 fF on
       the old layout), CLKD 11.4 and CLKB 11.1 fF, PULSE 4.2 fF, and R and RB about 18 fF in adiabatic_driver, where the gate
       tracks of stage 3 add to them
   * - E2
     - Energy windows bounded at the PHI3 minima took two register transitions at ss_cold and read 0.03 C V^2 high.
     - serious
     - The energy windows run from one PHI4 minimum to the next, clear of every CMOS transition at 1, 10 and 50 MHz; the peak and
       logic-0 windows stay on the PHI3 minima.
     - The window check of benches/driver_patterns.py and its tests in tests/test_driver_benches.py, with edges just inside and
       outside the margin.
     - yes: at ss_cold the alternating windows of one data direction read 0.249 and 0.247 and the one of the other direction
       0.265, so the largest window and ratio_mean (0.239) differ with the data direction; no window edge is within the margin
   * - E3
     - The timing bench of the CMOS part counted glitches over half periods and passed a stand-in whose R dropped for 2 ns and one
       with a second reset window after each rising edge.
     - serious
     - Glitches are counted over whole periods, and any time with R and RB both high outside the reset window is printed as
       overlap_ns.
     - tests/test_cmos_timing.py on the stand-ins of tests/cases; the cmos_timing bench on the extracted cmos_control with the
       rows cmos_errors, cmos_glitches and cmos_overlap.
     - yes: both stand-ins fail the bench; the extracted cell reads no error, glitch or overlap at the four corners
   * - E4
     - A capacitor array of one column shorted PLUS to VSS, because the TopMetal1 strap lay over the dummy column, and units of
       1.64 to 2.2 um passed the constructor but broke TM1.a, because the kit's cmim PCell draws a 1.26 um TopMetal1 square
       for them.
     - serious for the library
     - The strap moves onto the active plates when a middle column is a dummy; the constructor refuses sides under 2.4 um,
       the first side whose TopMetal1 the PCell draws at 2.52 um, and over 75 um (MIM.g), and draw() fails on a drawn top
       plate under TM1.a.
     - tests/test_cap_array.py (the strap against the active plates for 1 to 4 columns and 1 to 3 rows at four sides, the
       bound at 2.395 and 2.4 um and at 75 and 75.005 um, the drawn plate at 1.635 and 1.64 um); the signed-off sizes
       cap_array_3x1_u7 and cap_array_1x1_u2p4 in signoff/primitives.toml.
     - yes: signoff run signoff/primitives.toml passes with both sizes (branch cap20 at commit e3d3867); 73 further arrays
       of 1 to 6 rows and columns at sides of 2.4 to 75 um were DRC, LVS and PEX clean on a configuration of their own
   * - E5
     - Three figure readers took wrong runs: a clock run cut at 4 of 20 us read 9.5 MHz and 126.3 pJ, a negated energy column
       read a ratio of -0.4999 against a maximum of 0.30, and the top-up clock printed a phase error of -21.6 degrees and a
       minimum of -40.0 mV as its figures against one-sided limits.
     - minor
     - Every clock deck passes its stop time and output step, and both clock readers refuse a run that ends more than one
       step short. The energy reader refuses a period whose total or VDD energy is at or below zero. The top-up reader prints
       the largest size of the phase error and the largest distance of a minimum from 0 V as phase_error_deg and zero_mv,
       with the signed values beside them.
     - tests/test_clock_post.py and tests/test_clock_topup_post.py (the run cut at 4 and at 3 us, one step short and just
       past it, a missing stop or step, either sign of the phase error and of the minimum, unequal values in both orders);
       tests/test_driver_benches.py (the negated energy columns, zero and negative VDD energy, values just above zero).
     - yes: each wrong run is refused or read as a magnitude; the top-up clock at tt (``signoff sim signoff/clock_study.toml
       clock_topup --schematic --corner tt`` at commit e7fdd34) reads the figures of the power-clock study unchanged, 12.47 mV
       and 4.59 degrees
   * - E6
     - Runs of the extracted bit outside the project read the charge spread over 5% at ff and 1 MHz and at ss_cold and
       50 MHz.
     - minor
     - The driver bit's results name 10 MHz, where the row holds.
     - None.
     - no
   * - F1
     - The CMOS energy budget did not add up at ss_cold, where the phases take 0.14 C V^2 after extraction.
     - serious
     - The VDD allowance is 0.24 less the corner's phase share, 0.095 C V^2 at ss_cold.
     - The stretch rows energy_vdd_share and energy_phase_share in every run.
     - in part: the VDD share reads 0.132, 0.132, 0.129 and 0.156 at tt, ss, ss_cold and ff, over the allowance at ss_cold
       (phase share 0.136); the ratio holds the locked 0.30 but not the aim of 0.24 there
   * - F2
     - Wiring on the pulse chain moved the reset window: with 8 fF on each switching net it closed 2.27 ns after the falling edge at
       ss and left the idle output at 62.5 mV at ss, 50 MHz and a 0.5 ns lead.
     - serious
     - The window closes within 1.6 ns at ss on the extracted cmos_control; the slow devices stay at L = 1.0 um on the new layout;
       the energy bench runs at both lead edges at ss and ff at 50 MHz.
     - The stretch rows cmos_pulse_end_ss, logic0_level_50mhz_lead_early and logic0_level_50mhz_lead_late.
     - in part: the window closes 1.448 ns after the edge at ss and 50 MHz, and at 0.92, 1.46, 1.18 and 0.88 ns at tt, ss, ss_cold
       and ff at 10 MHz. At 50 MHz (signoff sim, outside CI) the idle output reads 29.3 and 45.2 mV at ss for leads of 0.5 and
       1.9 ns, and 29.5 mV at ff for 0.5 ns, but 44.8, 54.8, 68.3 and 83.9 mV at ff for 1.3, 1.5, 1.7 and 1.9 ns. The window at
       ff now closes too early for the late edge of the lead window, which holds at ff only up to a lead of about 1.55 ns
   * - F3
     - A 45 minute cap on a quiet two-core CI run does not keep a busy run under 60 minutes.
     - serious
     - The quiet two-core run stays under about 2000 s.
     - The step times of a two-core CI run.
     - yes: .ci/run prints the time of each step and the total. Its two-core run at commit a506de5, with other runs on the
       remaining cores for its first 20 minutes, took 2625 s. A quiet two-core run on a clean clone of commit a60c0b9 with an
       empty HOME took 1707 s (install 20, unit tests 269, layouts 6, primitives 28, driver 1384)

