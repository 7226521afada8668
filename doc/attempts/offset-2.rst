.. ============================================================================
.. offset-2.rst   second rectifier matching attempt on the offset row
.. ============================================================================

=====================================
Offset row, attempt 2
=====================================

1 Change
========

Attempt 1 slowed the rectifier and widened its law, so this attempt tried to keep both as in
the first cell. The pair units went to 2.4/1.2 um, which keeps their W/L of 2 and the
weak-inversion law, and only the mirror diode was enlarged (four 6/12 um units) while the
outputs stayed ten 4/8 um units. The stacked NMOS bias and threshold PMOS of attempt 1 were
kept. In rect_mc (60 samples at tt) IR holds 0.83%, the mid-law error 1.74% and the top error
0.84% of IR. The tap load is 56 fF.

2 Run
=====

``signoff sim signoff/rssi.toml offset --corner tt --samples 30 -j 2``, schematic, 45 CPU
minutes. The sweep was run at tt and ss_cold_hirc with ``signoff sim signoff/rssi.toml sweep
--corner tt,ss_cold_hirc``.

3 Figures
=========

The table gives the figures of the 30 samples and of the two sweeps.

=============================================  ===========
Figure                                         Value
=============================================  ===========
dev_db, worst (sample 9)                       0.89 dB
samples beyond 1 dB                            0
dev_signed_db, mean and sigma                  -0.015 dB, 0.344 dB
dev_m20_db, mean and sigma                     +0.073 dB, 0.393 dB
err_silent_db at tt and ss_cold_hirc           0.27 dB, 0.78 dB
slope_mv_db at tt and ss_cold_hirc             11.1, 11.5
=============================================  ===========

The sigma is worse than in attempt 1, because the smaller pair and mirror leave more error at
mid law and at the limited swing, and the silent error at ss_cold_hirc rose from 0.57 to
0.78 dB. The 1.5/3 um pairs of attempt 1 were restored.
