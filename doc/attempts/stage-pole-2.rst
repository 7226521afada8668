.. ============================================================================
.. stage-pole-2.rst   second attempt at the stage low-pass pole
.. ============================================================================

=====================================
Stage low-pass pole, attempt 2
=====================================

1 Change
========

As attempt 1, with the rectifier's pair units at 1.5/2 um instead of 1.5/1.5 um. The pin load
is 59.8 fF a side at tt and the error at mid law 1.59% of IR (rect_law, rect_mc).

2 Run
=====

``make extract``, ``signoff sim signoff/rssi.toml ac --corner
tt,ss_hot_lorc,ss_hot_hirc,ss_cold_hirc,ff_cold_lorc -j 5`` and ``signoff sim
signoff/rssi.toml offset --corner tt --samples 30`` on commit edba009 (extracted).

3 Figures
=========

The least stage low-pass edge is 57.5 MHz at ss_hot_hirc, 60.3 MHz at ss_cold_hirc, 67.0 MHz
at tt, 77.0 MHz at ss_hot_lorc and 79.9 MHz at ff_cold_lorc, so the row is met. The greatest
high-pass edge is 0.83 MHz. The offset row reads 0.81 dB at worst (sample 25), with a signed
sigma of 0.374 dB at -60 dBm and 0.405 dB at -20 dBm.
