.. ============================================================================
.. area-2.rst   second attempt at a smaller drawn chain
.. ============================================================================

=====================================
Chain area, attempt 2
=====================================

1 Change
========

After attempt 1 the stage row was 932 um wide against 907 um for the rectifiers. The end
dummies of R1 and the taps were strapped in met1 along their bodies, so the MIM column had to
stay clear of them and the groups were 39 um wide under a 33.5 um column.

Those dummies now tie each head to a vss track of its own, which leaves their bodies free of
metal, and the column covers them. The R1 group of a gain stage narrowed from 39.0 to 33.5 um
(its A-B gaps from 6 to 5 um, the others by 0.5 um) and the tap groups from 31.1 to 25.1 um.
Stages and rectifiers are packed 4 um apart, where they were 6 um, which still leaves 1.5 um
between the n wells of neighbouring rectifiers.

2 Run
=====

``make extract``, ``signoff run signoff/rssi_chain.toml`` (SIGNOFF PASS, KLayout and Magic DRC
clean, LVS matched) and
``signoff sim signoff/rssi.toml ac noise --corner tt,ss_hot_lorc,ss_hot_hirc,ss_cold_hirc,ff_cold_lorc -j 3``,
extracted, on commit adb2613.

3 Figures
=========

The chain is 889.0 x 475.7 um (0.4229 mm2), 11% less than the 0.475 mm2 before attempt 1. The row
of rectifiers now sets the width (877.5 um with its 86.4 um cells) and the gain stages set the
height of the stage row (196 um). The table gives the extracted rows of the ac and noise
testbenches.

============  ==========  ============  =============  ================  =============
Corner        Gain (dB)   f_low (MHz)   f_high (MHz)   Reverse margin    Noise
                                                       (dB)              (nV/rtHz)
============  ==========  ============  =============  ================  =============
tt            88.58       1.552         17.04          94.3              6.36
ss_hot_lorc   83.93       2.145         19.03          95.4              7.24
ss_hot_hirc   90.18       1.150         15.48          94.8              6.98
ss_cold_hirc  91.56       1.239         15.87          93.9              5.32
ff_cold_lorc  84.79       2.136         19.39          96.0              5.81
============  ==========  ============  =============  ================  =============

Every row is met, and the upper band edge at ss_hot_hirc is 0.28 MHz above the 15.20 MHz of the
drawing before attempt 1. The plan's 0.05 mm2 stays out of reach (design note 6.12).
