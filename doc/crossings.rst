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
``build/crossings_bit/spec``. The run takes about 19 minutes on four cores.

Results after extraction
------------------------

These figures come from the command above at commit 828e3ad (energy and charge decks at a largest step of
period/100, the PRBS deck with Gear's method at ``trtol=1``), on the layout that ``make driver`` left in
``build/driver`` and its extraction by ``signoff run signoff/driver.toml --only pex``. Only energy_ratio and
logic1_peak at 10 MHz, the logic-0 levels at 1, 10 and 50 MHz and prbs_errors are binding rows. The other
figures are printed by the same runs and have no limit.

==================================  =============  =============  =============  =============  ==========
Figure                              ff_hot_low     ff_cold_high   ss_bcs         ff_wcs         Limit
==================================  =============  =============  =============  =============  ==========
energy_ratio (10 MHz)               0.267          0.234          0.286          0.271          0.30
energy_ratio at 1 / 50 MHz          0.409/0.361    0.218/0.315    0.242/0.468    0.408/0.367    stretch
logic1_peak (10 MHz)                0.9997         0.9998         0.9995         0.9997         0.95 min
logic1_peak at 1 / 50 MHz           1.0000/0.9955  1.0000/0.9973  1.0000/0.9891  1.0000/0.9954  none
logic0_level, 10 MHz (mV)           23.8           27.1           22.1           24.1           60
logic0_level_1mhz (mV)              43.0           26.8           22.1           42.6           60
logic0_level_50mhz (mV)             26.6           31.7           39.6           26.2           60
prbs_errors, 1 to 50 MHz            0              0              0              0              0
least PRBS margin                   0.464          0.476          0.464          0.471          none
==================================  =============  =============  =============  =============  ==========

Every binding row holds at every crossing. The energy ratio at 10 MHz is highest at ss_bcs, 0.014 under the
limit. On the extracted bit it already misses at the locked corners ss (0.310) and ss_cold (0.365), see
``doc/driver_bit.rst``. Because ss and ss_bcs differ only in their passives, the wcs passives add about
0.024 to the ratio at ss. The highest logic-0 level at 1 MHz of the crossings (43.0 mV at ff_hot_low) stays
under the 49.6 mV of the locked ff corner, so no crossing needs to become a locked corner.

An earlier run of the same command at commit e2c4a69, with the PRBS deck on the trapezoidal rule and the
energy deck at period/250, stopped with "Timestep too small" on the extracted CLKB node
``xdut.xdriver_xcmos_clkb__a_6356_394t0`` in two PRBS runs (ff_hot_low at 3 MHz, ff_cold_high at 1 MHz),
each within 0.5 ns of a falling edge of CLK. Its energy figures agree with the table within 0.003 in ratio
and 0.9 mV in level.
