.. ============================================================================
.. rect-area-1.rst   rectifier drawing, first size reduction
.. ============================================================================

=====================================
Rectifier drawing, attempt 1
=====================================

1 Change
========

The fifteen output mirror units sat three a row in five rows of 6/12 um units, with the gate
length along the row. They are now drawn with the gate length across the row, so that a unit
is only as wide as its channel, and every 6/12 um unit is split into two 3/12 um halves, one in
each of two identical rows. Each row reads X O O D O O D O O O D O O D O O X R from the left:
the four diode units (D) and the eleven outputs (O) are interdigitated with their centroids on
the middle unit, a dummy (X) stands at each end, and the clamp's replica unit (R) lies beyond
the right dummy. The cascode (24/1 um) became four 6/1 um fingers and the clamp replica diode
(four 9/1 um fingers) six 6/1 um fingers, which cuts the height of both rows.

2 Run
=====

``make extract`` and ``signoff run signoff/rssi_chain.toml`` (KLayout and Magic DRC, LVS,
extraction, chain testbench), then ``signoff sim signoff/rssi.toml ac noise --corner
tt,ss_hot_lorc,ss_hot_hirc,ss_cold_hirc,ff_cold_lorc -j 2`` on the extracted chain.

3 Figures
=========

The table gives the size of the cell and of the chain.

============================  ====================  ====================
Figure                        Before                Attempt 1
============================  ====================  ====================
rectifier cell                83.9 x 250.6 um       83.9 x 211.4 um
chain                         907.0 x 523.4 um      907.0 x 484.2 um
signoff run                   SIGNOFF PASS          SIGNOFF PASS
f_high at ss_hot_hirc         15.197 MHz            15.197 MHz
============================  ====================  ====================

The cell lost 16% of its area with no change to the ac and noise figures. The bias rows,
two stacked 1/16 um columns each at a pitch of 6.8 um, still take two thirds of the height.
