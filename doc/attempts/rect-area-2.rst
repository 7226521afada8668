.. ============================================================================
.. rect-area-2.rst   rectifier drawing, second size reduction
.. ============================================================================

=====================================
Rectifier drawing, attempt 2
=====================================

1 Change
========

Attempt 1 with the NMOS bias and the threshold PMOS drawn as columns instead of rows. Each
series pair of 1/16 um units stands as one column, gates across, with the drain at the top,
the shared mid node in the middle and the source at the bottom. The columns keep the order of
the rows they replace (R A R B P B R A R twice for the NMOS, F T F T F T F T F F T F T F T F T F
for the PMOS), so every group keeps its centroid on the middle of its array. All columns of one
gate share two poly bands. A mid node that other columns share rises on a met1 strap in the gap
beside its column to one track above the array, so the mid nodes need no spines. The clamp's
bias folds its four units over two columns joined at the bottom, and the clamp pair is one
column at the left of the PMOS array. A column is 33 um tall, more than twice the 15 um
latch-up distance, so a tap column stands in the middle of each array and another at its end.

2 Run
=====

As for attempt 1.

3 Figures
=========

The table gives the size of the cell and of the chain.

============================  ====================  ====================
Figure                        Attempt 1             Attempt 2
============================  ====================  ====================
rectifier cell                83.9 x 211.4 um       79.9 x 161.6 um
chain                         907.0 x 484.2 um      867.0 x 434.4 um
signoff run                   SIGNOFF PASS          SIGNOFF PASS
f_high at ss_hot_hirc         15.197 MHz            15.123 MHz
============================  ====================  ====================

Without the six mid spines the cell is 4 um narrower, so the rectifiers are packed at a pitch of
85.9 um against 74.1 um for the gain stages, and the met4 links from the taps to their
rectifiers are about 11 um longer on average. That costs 0.07 MHz of the upper band edge at
ss_hot_hirc, which still meets 15 MHz.
