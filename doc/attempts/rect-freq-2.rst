.. ============================================================================
.. rect-freq-2.rst   second attempt, balance set on the extracted chain
.. ============================================================================

=====================================
RSSI against frequency, attempt 2
=====================================

1 Change
========

The balance was swept on the extracted chain at tt, with the MIMs of the drawn rectifier at
0, 1.8 x 1.8 um (about 7.3 fF) and 2.5 x 2.5 um (14.4 fF). Each case edited the MIM size in
cells/rssi_rect.spice and in the extracted netlist of commit d7b9a5c alike.

2 Run
=====

A scratch testbench (not kept) held -70, -45 and -20 dBm for 14, 12 and 12 us at 10, 8 and
12 MHz and read each level over its last 1 us, through ``signoff sim`` on the extracted chain
at tt.

3 Figures
=========

The table gives the error against the 10 MHz reading at 8 MHz / 12 MHz, in dB.

==============  ===============  ===============  ===============
MIM             -70 dBm          -45 dBm          -20 dBm
==============  ===============  ===============  ===============
none            +0.07 / -0.21    -0.20 / +0.18    -0.62 / +0.58
7.3 fF          +0.50 / -0.70    +0.76 / -0.71    +0.74 / -0.81
14.4 fF         +0.97 / -1.15    +1.67 / -1.68    +2.12 / -2.22
==============  ===============  ===============  ===============

The drawing alone, without any balance, already halves the error that the old drawing gave
(1.1 dB at -20 dBm), and each level crosses zero at 0 to 3.3 fF. No value holds every level
within 0.3 dB, because the error at -70 dBm already leans the other way without a balance.
