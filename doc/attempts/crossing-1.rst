.. ============================================================================
.. crossing-1.rst   rectifier at ff_hot_lorc, attempt 1
.. ============================================================================

=====================================
Rectifier at ff_hot_lorc, attempt 1
=====================================

1 Change
========

The threshold mirror (xmpref and xmpthr) was built from 2/8 um units instead of 1/16 um, two
in series a column as before, so it keeps its gate area and has four times the W/L. At
ff_hot_lorc it then gives 85% of its saturated current at 0.13 V across it, against 63% for the
1/16 um columns. Its diode voltage falls by 0.18 V there, which the output cascode can no longer
use as its gate, so the cascode gate got a bias of its own: a column of four 1/16 um NMOS units
in series (ib/16) into two columns of two 1/16 um lvt PMOS units in series, the current density
of the old replica. The output mirror, the clamp and every current are unchanged.

2 Run
=====

``signoff sim signoff/crossings.toml rect_out_dc`` at the five corners of signoff/rssi.toml and
the three of signoff/crossings.toml, and ``signoff sim signoff/rssi.toml rect_mc --corner tt
--samples 30``, schematic, on a scratch copy of the cell. Both take under a minute with ``-j 2``.

3 Figures
=========

The table compares the attempt with the cell as it stands.

======================================  ===========  ===========
Figure                                  Cell         Attempt 1
======================================  ===========  ===========
zero-input output, ff_hot_lorc          80.2 nA      30.3 nA
compliance, ff_hot_lorc                 233.5 mV     233.2 mV
compliance, ss_cold_hirc                179.3 mV     180.2 mV
pair margin, ss_cold_hirc               81.1 mV      81.3 mV
zero-input output, tt                   2.65 nA      1.00 nA
IR sigma/mean, 30 samples at tt         0.646%       0.767%
======================================  ===========  ===========

At ff_hot_lorc node small now rests 0.124 V below vdd, where the threshold source gives
0.419 uA against the pairs' 0.410 uA. The clamp still takes 19 nA there, so the diode supplies
10.5 nA and the output leaks 30 nA. The threshold mirror's higher gm/Id raises its share of the
IR mismatch, and the compliance is untouched, because the output mirror sets it. The attempt was
not kept.
