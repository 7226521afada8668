.. ============================================================================
.. rect-freq-1.rst   first attempt at a flat RSSI from 8 to 12 MHz
.. ============================================================================

=====================================
RSSI against frequency, attempt 1
=====================================

1 Change
========

The rectifier's tails got a 14 fF MIM each from the small device's own input (xcta, xctb,
2.5 x 2.5 um), which balances the tail load of the two half-waves (design note 3.10). The value
was set on the cell behind a limiting gain stage and its tap, on the schematic at tt, where 12,
13, 14 and 18 fF gave spans of +0.8, +0.3, -0.2 and -2.3% from 8 to 12 MHz.

2 Run
=====

``make frequency NETLIST=schematic`` on commit ff08943, ``signoff sim signoff/rssi.toml
sweep_freq --corner ss_hot_hirc,ff_cold_lorc --schematic`` on the same cells, and ``make
frequency`` (extracted) on commit 3e4f15b.

3 Figures
=========

The table gives the worst error of the RSSI at 8 and 12 MHz against its 10 MHz reading over
the levels from -75 to -15 dBm, in dB.

=========================  ===============  ===============
Netlist and corner         8 MHz            12 MHz
=========================  ===============  ===============
schematic, before, tt      -2.13            +2.13
schematic, tt              +0.09            -0.19
schematic, ss_hot_hirc     +0.91            -0.95
schematic, ff_cold_lorc    -0.46            +0.45
extracted, tt              +2.21            -2.32
=========================  ===============  ===============

The schematic at tt meets the 0.3 dB aim, but the corners do not, because the MIM moves by
about 21% over the cap corners while the gate capacitance that it balances does not. On the
extracted chain the same MIM overcompensates by a wide margin: -20 dBm reads 2.1 dB high at
8 MHz. The drawn rectifier's tails carry about 40 fF of wiring to vss and to each other that
the schematic lacks, and the extracted chain needs far less balance. The upper band edge at
ss_hot_hirc fell from 16.42 to 15.54 MHz with the MIMs' pin load.
