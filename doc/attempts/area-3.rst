.. ============================================================================
.. area-3.rst   third attempt at a smaller drawn chain
.. ============================================================================

=====================================
Chain area, attempt 3
=====================================

1 Change
========

After attempt 2 the gain stages set the height of the stage row (196 um), and their band of
RD, RT and RS was 46 um tall for the 33.05 um halves of RD.

RD is now four segments of 15.91 um a side in the order X A B B A A B B A X (design note 6.9),
whose joins alternate above and below the group, so its band is 27 um tall. RS moved from that
band to the right of the input pair, whose sources it joins, and takes no height there. In the
LNA, the loads and the tail resistor moved into the row of the diode, which saves one band.

2 Run
=====

``make extract``, ``signoff run signoff/rssi_chain.toml`` (SIGNOFF PASS, KLayout and Magic DRC
clean, LVS matched) and
``signoff sim signoff/rssi.toml ac noise --corner tt,ss_hot_lorc,ss_hot_hirc,ss_cold_hirc,ff_cold_lorc -j 1``,
extracted, on commit ee46594.

3 Figures
=========

The chain is 889.0 x 460.4 um (0.4093 mm2), 14% less than the 0.475 mm2 before attempt 1. The
gain stages are 68.6 x 178.5 um and the LNA 196.2 x 180.5 um, which now sets the height of the
stage row. The table gives the extracted rows of the ac and noise testbenches.

============  ==========  ============  =============  ================  =============
Corner        Gain (dB)   f_low (MHz)   f_high (MHz)   Reverse margin    Noise
                                                       (dB)              (nV/rtHz)
============  ==========  ============  =============  ================  =============
tt            88.48       1.553         17.09          93.2              6.37
ss_hot_lorc   83.82       2.145         19.09          94.5              7.24
ss_hot_hirc   90.03       1.152         15.53          94.2              6.98
ss_cold_hirc  91.49       1.240         15.91          92.7              5.32
ff_cold_lorc  84.77       2.135         19.44          94.0              5.81
============  ==========  ============  =============  ================  =============

Every row is met. The gain is about 0.1 dB below attempt 2 at every corner, in the schematic
too (93.05 against 93.15 dB at ss_hot_hirc). The kit's model makes RD in four segments 0.07%
lower than in two at tt and 0.19% lower with high passives at 85 C (15.768 against 15.779 kohm
and 18.508 against 18.544 kohm, operating point), because the two added heads do not follow the
sheet resistance, and eight stages add that up. The upper band edge rose by 0.05 MHz at
ss_hot_hirc.
This is the drawing that is signed off. The plan's 0.05 mm2 stays out of reach (design note
6.12).

On the same extraction, ``signoff sim signoff/rssi.toml sweep --corner tt`` gives a conformity
error of 0.21 dB (0.26 dB over the wide range), a slope of 11.57 mV/dB and a limiter variation of
0.002 dB in 29 minutes, and ``signoff sim signoff/rssi.toml ringdown --corner ss_cold_hirc``
gives 0.0018 mV at the limiter output after the burst. The chain alone gives 83.8 to 91.5 dB at
10 MHz over the five corners (row chain_gain of ``signoff run signoff/rssi_chain.toml``).
