.. ============================================================================
.. rect-freq-3.rst   third attempt, a 1 um balance MIM at three corners
.. ============================================================================

=====================================
RSSI against frequency, attempt 3
=====================================

1 Change
========

Each tail-balance MIM is now 1.0 x 1.0 um (about 2.8 fF), the value that attempt 2 points to,
drawn beside the pairs (commit 2afca50).

2 Run
=====

The scratch testbench of attempt 2 at tt, ss_hot_hirc and ff_cold_lorc on the extracted
chain, with and without the MIMs, and ``make frequency`` (extracted, tt, doc/results/
rssi_frequency.csv) for every level.

3 Figures
=========

The table gives the error against the 10 MHz reading at 8 MHz / 12 MHz, in dB.

==============  ============  ===============  ===============  ===============
Corner          MIM           -70 dBm          -45 dBm          -20 dBm
==============  ============  ===============  ===============  ===============
tt              none          +0.07 / -0.21    -0.20 / +0.18    -0.62 / +0.58
tt              2.8 fF        +0.17 / -0.33    +0.05 / -0.04    -0.27 / +0.22
ss_hot_hirc     none          +0.16 / -0.36    -0.23 / +0.16    -0.70 / +0.67
ss_hot_hirc     2.8 fF        +0.39 / -0.57    +0.27 / -0.30    +0.01 / -0.02
ff_cold_lorc    none          -0.03 / -0.05    -0.32 / +0.24    -0.65 / +0.62
ff_cold_lorc    2.8 fF        +0.04 / -0.12    -0.15 / +0.08    -0.40 / +0.36
==============  ============  ===============  ===============  ===============

The MIM halves the error at the top levels, where many rectifiers are saturated. What is left
at -70 dBm grows at ss_hot_hirc, where the chain's gain falls by about a decibel from 8 to
12 MHz (upper band edge 16.2 MHz) and the late stages that carry the reading at low levels see
that loss. Over every level from -75 to -15 dBm, ``make frequency`` gives at most 0.36 dB at
tt (-75 dBm at 12 MHz), with -20 dBm at -0.28 and +0.22 dB. The 0.3 dB aim is missed by
0.06 dB at tt and by more at the corners. A balance
made of gate capacitance, which would track the large units over the corners, and more band
margin at ss_hot_hirc are what remain.
