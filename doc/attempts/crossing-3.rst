.. ============================================================================
.. crossing-3.rst   rectifier at ff_hot_lorc, attempt 3
.. ============================================================================

=====================================
Rectifier at ff_hot_lorc, attempt 3
=====================================

1 Change
========

A bound rather than a candidate. Attempt 2 with threshold units of 8/8 um (composite W/L of 1/2,
in weak inversion at every corner), ten threshold columns for a threshold of 0.5 I0, thirteen
output units, and the clamp of node small (xmclamp1 and xmclamp2) removed, so nothing but the
threshold source and the diode meet at node small.

2 Run
=====

As for attempt 1: ``signoff sim signoff/crossings.toml rect_out_dc`` at the eight corners and
``signoff sim signoff/rssi.toml rect_mc --corner tt --samples 30``, schematic.

3 Figures
=========

The table compares the attempt with the cell as it stands.

======================================  ===========  ===========
Figure                                  Cell         Attempt 3
======================================  ===========  ===========
zero-input output, ff_hot_lorc          80.2 nA      12.2 nA
compliance, ff_hot_lorc                 233.5 mV     199.0 mV
compliance, ss_cold_hirc                179.3 mV     158.8 mV
pair margin, ss_cold_hirc               81.1 mV      114.6 mV
zero-input output, tt                   2.65 nA      0.06 nA
IR sigma/mean, 30 samples at tt         0.646%       0.896%
======================================  ===========  ===========

Node small rests 51 mV below vdd, with 52 mV across the threshold columns, and the 7.5/10 um
diode units still carry 3.8 nA at that voltage, so the output leaks 12 nA. Even a threshold of
half the tail current in weak inversion, with no clamp at all, leaves the cell outside 10 nA at
ff_hot_lorc, while the matching row and the settling that the clamp serves are both lost. The
attempt was not kept, and the cell stands unchanged (design note 3.9).
