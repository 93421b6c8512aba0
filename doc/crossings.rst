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

These figures come from the command above at commit a506de5, with the CMOS part drawn as a row of gates, on the
layout that ``make driver`` left in ``build/driver`` and its extraction by ``signoff run signoff/driver.toml
--only pex``. Only energy_ratio and logic1_peak at 10 MHz, the logic-0 levels at 1, 10 and 50 MHz and
prbs_errors are binding rows. The other figures are printed by the same runs and have no limit.

==================================  =============  =============  =============  =============  ==========
Figure                              ff_hot_low     ff_cold_high   ss_bcs         ff_wcs         Limit
==================================  =============  =============  =============  =============  ==========
energy_ratio (10 MHz)               0.185          0.154          0.189          0.187          0.30
energy_ratio at 1 / 50 MHz          0.327/0.278    0.138/0.235    0.145/0.364    0.324/0.284    stretch
VDD share / phase share (10 MHz)    0.153/0.032    0.134/0.020    0.132/0.057    0.156/0.032    stretch
logic1_peak (10 MHz)                0.9997         0.9998         0.9995         0.9997         0.95 min
logic0_level, 10 MHz (mV)           23.6           27.3           21.2           24.2           60
logic0_level_1mhz (mV)              43.9           26.6           22.0           43.9           60
logic0_level_50mhz (mV)             25.4           39.1           23.9           31.9           60
logic0 at 50 MHz, lead 0.5 ns (mV)  26.9           28.2           33.3           25.8           stretch
logic0 at 50 MHz, lead 1.9 ns (mV)  58.6           100.2          41.7           85.4           stretch
prbs_errors, 1 to 50 MHz            0              0              0              0              0
least PRBS margin                   0.463          0.470          0.478          0.470          none
==================================  =============  =============  =============  =============  ==========

Every binding row holds at every crossing. The energy ratio at 10 MHz is highest at ss_bcs, 0.111 under the
limit, and under the 0.265 of the locked corner ss_cold. The highest logic-0 level at 1 MHz of the crossings
(43.9 mV at ff_hot_low and ff_wcs) stays under the 50.6 mV of the locked ff corner, so no crossing needs to
become a locked corner. At 50 MHz with the PHI3 minimum 1.9 ns after the falling edge of CLK, the late edge of
the lead window, the idle output passes 60 mV at ff_cold_high (100.2 mV) and ff_wcs (85.4 mV), as it does at
the locked ff corner (83.9 mV, see ``cells/cmos.rst``). These runs are stretch rows, because the timing window is
the architecture's and not a row of the specification, and they stand as listed misses.
