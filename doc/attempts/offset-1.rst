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

The row is met, but the sigma at -60 dBm misses 0.30 dB by a little. The 1.5/3 um pair also
stretched the law upward (IR from 0.4 V of DC is reached only near 0.8 V peak), which raised the
slope from 10.6 to 11.9 mV/dB, and the larger mirror slowed the rectifier, so the sweep at tt
read 0.43 dB of silent error against 0.19 dB before (drift over the -20 dBm window 0.60 dB).
