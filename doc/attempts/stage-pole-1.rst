.. ============================================================================
.. stage-pole-1.rst   first attempt at the stage low-pass pole
.. ============================================================================

=====================================
Stage low-pass pole, attempt 1
=====================================

1 Change
========

Copies of the extracted netlist were edited first and run in scratch copies of the ac
testbench's deck, to find which load sets each gain stage's output pole at ss_hot_hirc
(41.3 MHz there, taken against the 10 MHz gain). With the rectifiers'
inputs cut from their taps it rose to 58.5 MHz, with the stage outputs' wiring removed to
47.6 MHz, with the tap nodes' wiring removed to 47.0 MHz, with the gate nodes' wiring removed
to 46.6 MHz, and with a tap MIM of half the area to 42.4 MHz. RD 20% lower alone gave
48.4 MHz at 1.4 dB less stage gain.

The rectifier's pair units then went from 1.5/3 to 1.5/1.5 um, without the tail-balance MIMs,
which cut its pin load from 93.8 to 44.0 fF a side at tt (rect_law). The gain stage got RD of
13.1 kohm against 15.8, tails of 19.6 uA against 16.9 (RT 6.1 kohm), RS of 1.93 kohm, and a
pair of 18/0.25 um in four fingers a side with shared drains against 18/0.4 um in two.

2 Run
=====

``make extract`` and ``signoff sim signoff/rssi.toml ac --corner
tt,ss_hot_lorc,ss_hot_hirc,ss_cold_hirc,ff_cold_lorc -j 5`` on commit e3e71da (extracted), and
``signoff run signoff/rssi.toml`` on the same tree. Each half was also run alone on its own
branch.

3 Figures
=========

The table gives the least stage low-pass edge (stage_lp_mhz) at ss_hot_hirc and tt.

===============================  ============  ==========
Chain (extracted)                ss_hot_hirc   tt
===============================  ============  ==========
before (d18eac0)                 39.7 MHz      46.4 MHz
rectifier change alone           48.8 MHz      57.0 MHz
gain-stage change alone          49.5 MHz      57.9 MHz
both                             61.8 MHz      72.0 MHz
===============================  ============  ==========

The row was met at all five corners (61.8 to 85.9 MHz), but the offset row, met before at
0.59 dB, read 1.006 dB at sample 24, with a signed sigma of 0.352 dB at -60 dBm against
0.300 dB. The pair units of half the area raise the rectifier's error at mid law from 1.29%
to 1.86% of IR (rect_mc). The attempt was left out for that reason.
