Corner crossings of the driver bit
==================================

The locked corners of ``signoff/driver.limits.toml`` pair the slow process with the low supply and the fast
process with the high supply, and take the passives from the same side (tt, ss, ss_cold and ff). The
crossings below break one or more of these pairs. ``signoff/crossings.toml`` includes the driver's
configuration, so every locked corner and row applies, and adds four corners of its own. Together with
ss_cold (ss, -40 C, 1.08 V) from the locked file, they cover the crossings of the operating range.

============  =======  ===========  ==========  ========
Corner        Process  Temp (C)     VDD (V)     Passives
============  =======  ===========  ==========  ========
ff_hot_low    ff       125          1.08        bcs
ff_cold_high  ff       -40          1.32        bcs
ss_bcs        ss       125          1.08        bcs
ff_wcs        ff       125          1.32        wcs
============  =======  ===========  ==========  ========

The crossings are run outside CI. You run the energy and PRBS benches on the extracted driver_bit with

.. code-block:: sh

   make driver
   signoff sim signoff/crossings.toml energy prbs --corner ff_hot_low,ff_cold_high,ss_bcs,ff_wcs \
       --samples 0 -j 2 --out build/crossings_bit

The mismatch rows are left out by ``--samples 0``. The runs and their logs are placed in
``build/crossings_bit/spec``. The run takes about 22 minutes on two cores.

Results after extraction
------------------------

These figures come from the command above at commit e2c4a69, on the layout that ``make driver`` left in
``build/driver``. Only energy_ratio and logic1_peak at 10 MHz and the logic-0 levels at 1, 10 and 50 MHz are
binding rows. The other figures are printed by the same runs and have no limit.

==================================  =============  =============  =============  =============  ==========
Figure                              ff_hot_low     ff_cold_high   ss_bcs         ff_wcs         Limit
==================================  =============  =============  =============  =============  ==========
energy_ratio (10 MHz)               0.267          0.235          0.286          0.271          0.30
energy_ratio at 1 / 50 MHz          0.409/0.359    0.218/0.315    0.242/0.467    0.408/0.367    stretch
logic1_peak (10 MHz)                0.9997         0.9998         0.9995         0.9997         0.95 min
logic1_peak at 1 / 50 MHz           1.0000/0.9955  1.0000/0.9974  1.0000/0.9894  1.0000/0.9954  none
logic0_level, 10 MHz (mV)           23.8           27.1           22.1           24.1           60
logic0_level_1mhz (mV)              43.0           26.8           22.1           42.5           60
logic0_level_50mhz (mV)             26.4           31.7           38.7           26.2           60
prbs_errors, 1 to 50 MHz            0, no run at   0, no run at   0              0              0
                                    3 MHz          1 MHz
==================================  =============  =============  =============  =============  ==========

Every figure that was measured holds its limit. The energy ratio at 10 MHz is highest at ss_bcs, 0.014 under
the limit. On the extracted bit it already misses at the locked corners ss (0.310) and ss_cold (0.365), see
``doc/driver_bit.rst``. Because ss and ss_bcs differ only in their passives, the wcs passives add about
0.024 to the ratio at ss. The highest logic-0 level at 1 MHz of the crossings (43.0 mV at ff_hot_low) stays
under the 49.6 mV of the locked ff corner.

Rows missed
-----------

The prbs_errors row is not measured at two crossings, and a row that has no figure counts as missed. The
PRBS run at ff_hot_low and 3 MHz stopped at 19.83 us, and the one at ff_cold_high and 1 MHz at 6.4995 us,
each with "Timestep too small" on the extracted CLKB node ``xdut.xdriver_xcmos_clkb__a_6356_394t0``. Both
stops lie within 0.5 ns of a falling edge of CLK, which comes 1 ns ahead of a PHI3 minimum. The other 18
PRBS runs read no errors.

The ff_cold_high stop repeats exactly when the deck of that run is cut to 7.5 periods, and also when KLU is
removed from its options (the copies are in ``build/crossings_diag``), so KLU is not the cause. The PRBS
deck and the driver's options were not changed for this page, so the two runs still have to be made to
converge before the row can be judged at these crossings.