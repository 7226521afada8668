.. ============================================================================
.. crossing-2.rst   rectifier at ff_hot_lorc, attempt 2
.. ============================================================================

=====================================
Rectifier at ff_hot_lorc, attempt 2
=====================================

1 Change
========

Attempt 1 with three more changes. The threshold units went to 4/8 um (twice the area), and nine
threshold columns against the replica's ten set the threshold to 0.45 I0, so the source keeps
more current above the pedestal of 0.33 I0 at a small voltage. The output mirror units went from
6/12 um to 7.5/10 um, with twelve output units to four diode units, which holds IR at 2 uA with
the higher threshold and lowers the mirror's saturation voltage. The cascode went from 24/1 um
to 48/1 um.

2 Run
=====

As for attempt 1: ``signoff sim signoff/crossings.toml rect_out_dc`` at the eight corners and
``signoff sim signoff/rssi.toml rect_mc --corner tt --samples 30``, schematic.

3 Figures
=========

The table compares the attempt with the cell as it stands.

======================================  ===========  ===========
Figure                                  Cell         Attempt 2
======================================  ===========  ===========
zero-input output, ff_hot_lorc          80.2 nA      20.9 nA
compliance, ff_hot_lorc                 233.5 mV     202.2 mV
compliance, ss_cold_hirc                179.3 mV     160.4 mV
pair margin, ss_cold_hirc               81.1 mV      108.9 mV
zero-input output, tt                   2.65 nA      0.26 nA
IR sigma/mean, 30 samples at tt         0.646%       0.845%
======================================  ===========  ===========

Node small rests only 83 mV below vdd at ff_hot_lorc, and the wider mirror diode already carries
6.4 nA there, with 21 nA in the clamp. The threshold share of the IR mismatch grows with the
threshold, and the compliance stays 2 mV outside 200 mV. The attempt was not kept.
