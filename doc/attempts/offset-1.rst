.. ============================================================================
.. offset-1.rst   first rectifier matching attempt on the offset row
.. ============================================================================

=====================================
Offset row, attempt 1
=====================================

1 Change
========

rssi_rect was resized at its cause, with the currents, the law's place and the 1.62 V headroom
kept. The pair units went from 1/0.5 um to 1.5/3 um (4.5 um2), the NMOS bias columns and the
threshold PMOS columns became two units in series at twice the unit count, and the output mirror
units went from 4/8 um to 6/12 um. In the block testbench (rect_mc, 60 samples at tt) the
sigma of IR fell from 1.56% to 0.78%, the error at mid law (150 mV peak) from 4.1% to 1.4% of IR
and the error at the limited swing (550 mV peak) from 1.6% to 0.78% of IR.

2 Run
=====

``signoff sim signoff/rssi.toml offset --corner tt --samples 30 -j 3``, schematic, 43 CPU
minutes.

3 Figures
=========

The table gives the figures of the 30 samples.

=============================================  ===========
Figure                                         Value
=============================================  ===========
dev_db, worst (sample 9)                       0.79 dB
samples beyond 1 dB                            0
dev_signed_db, mean and sigma                  +0.004 dB, 0.306 dB
dev_m20_db, mean and sigma                     +0.087 dB, 0.381 dB
slope_mv_db                                    11.85
=============================================  ===========

The row is met, but the sigma at -60 dBm misses 0.30 dB by a little. The 1.5/3 um pairs
also widen the law (0.90 of IR at 500 mV peak against 0.83), which raises the RSSI slope, and
the larger mirror slows the rectifier near the onset of its law. The table gives the sweep at
the five corners (``signoff sim signoff/rssi.toml sweep``, schematic, 12 CPU minutes) against
the first cell, whose figures at tt and ss_cold_hirc were run again here and whose others are
the README's.

==============  ===========  ===========  =============  ============  =============
Corner          slope        err_silent   err_silent     err_db        drift at
                (mV/dB)      (dB)         first cell     (dB)          -20 dBm (dB)
==============  ===========  ===========  =============  ============  =============
tt              12.05        0.43         0.19           0.50          0.60
ss_hot_lorc     10.98        0.25         0.12           0.76          0.47
ss_hot_hirc     14.16        0.29         0.12           0.43          0.67
ss_cold_hirc    12.61        0.53         0.57           0.46          0.97
ff_cold_lorc    10.12        0.62         0.28           0.76          0.63
==============  ===========  ===========  =============  ============  =============

The conformity row holds at every corner, but the silent error at ff_cold_lorc passes the
0.6 dB target by 0.02 dB, and the reading at -20 dBm still drifts by 0.5 to 1 dB over its
window where the first cell drifted by about 0.15 dB. The tap load of 92 fF a rectifier moves
the upper band edge at ss_hot_hirc from 30.2 to 19.4 MHz (ac, schematic).
