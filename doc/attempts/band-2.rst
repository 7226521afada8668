.. ============================================================================
.. band-2.rst   second attempt at band-edge margin, short gate spines
.. ============================================================================

=====================================
Upper band edge, attempt 2
=====================================

1 Change
========

After attempt 1 each gain stage's gate spines (gp and gn) ran about 158 um from its C1 plates
to the pair. The pair now sits just above R1, so the gate spines are about 100 um, and the R1
and pair tracks are ordered so that no p and n track are neighbours. The rectifier was redrawn
70.2 um wide, so the stage pitch fell back to the stage's own 72.9 um.

2 Run
=====

``make extract`` and ``signoff sim signoff/rssi.toml ac --corner
tt,ss_hot_lorc,ss_hot_hirc,ss_cold_hirc,ff_cold_lorc -j 3`` on commit 0863b2f (extracted).

3 Figures
=========

The table gives the ac testbench on the extracted chain.

============  ==========  ============  =============  ================
Corner        Gain (dB)   f_low (MHz)   f_high (MHz)   Reverse margin
                                                       (dB)
============  ==========  ============  =============  ================
tt            88.96       1.601         18.03          96.7
ss_hot_lorc   84.27       2.202         20.28          96.8
ss_hot_hirc   90.56       1.196         16.28          98.2
ss_cold_hirc  91.99       1.284         16.68          96.9
ff_cold_lorc  85.21       2.188         20.62          96.7
============  ==========  ============  =============  ================

The tap nodes carry 33 to 42 fF of wiring a side beyond the MIM against 49 to 68 fF before
attempt 1, and the gate nodes 37 and 39 fF against 43 and 46 fF. The upper band edge at
ss_hot_hirc is 16.28 MHz, short of the 17.5 MHz aim.
