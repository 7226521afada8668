.. ============================================================================
.. area-1.rst   first attempt at a smaller drawn chain
.. ============================================================================

=====================================
Chain area, attempt 1
=====================================

1 Change
========

The drawn chain was 907.0 x 523.4 um (0.475 mm2). Every gain stage was 263 um tall, because
its R1 and tap resistors were 175 um strips in one piece and its MIM column sat over them, and
the LNA was 185 x 263 um for the same reason.

R1 and the tap resistors of every stage became two 87.01 um halves in the common-centroid
group of design note 6.9, and the stage's C1 and tap caps became 33.15 x 18.1 um units, so that
the column of four fits over the bodies of the halves (design note 6.10). RD, RT and RS moved to
a band of their own above the column. The tap of the chain input left the LNA and became a
block of its own, drawn as the tap of the limiter output. The LNA's banks now sit beside its R1
and RF, and its loads, tail resistor and transistors sit above the banks, moved to the right
under the end of the banks so that their tracks to the channel stay short. The link levels
between the stages and the rectifiers are 3 um apart, where they were 1.5 um.

2 Run
=====

``make extract``, ``signoff run signoff/rssi_chain.toml`` (SIGNOFF PASS, KLayout and Magic DRC
clean, LVS matched) and
``signoff sim signoff/rssi.toml ac noise --corner tt,ss_hot_lorc,ss_hot_hirc,ss_cold_hirc,ff_cold_lorc -j 3``,
extracted, on commit 73e7141.

3 Figures
=========

The chain is 932.4 x 475.8 um (0.4436 mm2), 7% less than before. The stage row is now wider than
the row of rectifiers (932 against 907 um), and the gain stages set its height (194 um). The
table gives the extracted rows of the ac and noise testbenches.

============  ==========  ============  =============  ================  =============
Corner        Gain (dB)   f_low (MHz)   f_high (MHz)   Reverse margin    Noise
                                                       (dB)              (nV/rtHz)
============  ==========  ============  =============  ================  =============
tt            88.46       1.537         16.81          94.4              6.37
ss_hot_lorc   83.83       2.128         18.73          95.4              7.24
ss_hot_hirc   90.04       1.137         15.29          94.9              6.98
ss_cold_hirc  91.42       1.226         15.66          94.0              5.32
ff_cold_lorc  84.69       2.120         19.09          96.1              5.82
============  ==========  ============  =============  ================  =============

Every row is met. The upper band edge at ss_hot_hirc is 0.09 MHz above the 15.20 MHz of the
drawing before.
